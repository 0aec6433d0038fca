==============================
Pyrtic conversion error terms
==============================

A count is the discharge time of vcap back to vhold, counted on the clock.
Every error of the count enters either the time that vcap takes to return to
vhold, or the instants at which cmp_eod decides. delay_2ns and pulse_20ns
print each of these terms in LSB of the count, read from the transient at
the nets named below, so the sum of the terms is the error of the code that
the comparator sees before it is rounded.

1 Terms
=======

The following table defines each printed term. A positive term makes the
count read high. The budget is the plan's error budget for the 2 ns delay on
the fine range (Section 4 of the architecture plan), converted to LSB. The
coarse range has the same budgets in mV and ps, which weigh 8 to 10 times
less in its LSB of 1.25 ns.

=============  ===============================================================  ===============
term           read as                                                          budget (LSB)
=============  ===============================================================  ===============
pin_lsb        interval of the two pins at vdd/2 less the sources' 2.0 ns       in compare
compare_lsb    interval of start_evt and stop_evt less that of the pins         0.13 (20 ps)
window_lsb     window at the steering pair less that of start_evt and stop_evt  0.19 (30 ps)
reset_lsb      vcap less vhold as the window opens, over the discharge slope    0.08 (1 mV)
drift_lsb      vhold at the opening less vhold at the crossing, over the slope  0.08 (1 mV)
residual_lsb   rest of the discharge time: ratio and charge injection           0.32 (50 ps)
rounding_lsb   half a clock less the interval from the sink to the first        0.024 (60 ps)
               counted decision
quantised_lsb  count less code_analog: rounding to the clock, lag and kick      0.5 + 0.12
=============  ===============================================================  ===============

ramp_lsb is the discharge time from the sink's steering midpoint to the
instant vcap crosses vhold, in clocks, less the true count. It is the sum of
the first six terms. code_analog is the crossing's position on the counted
decisions, so code_analog less the true count is ramp_lsb plus rounding_lsb,
and the count is code_analog plus quantised_lsb. The opening of the window
and the sink are taken at the midpoint of the two gate crossings of each
steering pair. slope_mv_ns is the discharge slope of vcap, read 2 ns after
the sink switches and 1 ns before the crossing.

cmp_eod's lag behind the ramp and its kick at the decision instant are read
by the cmp_eod bench on its own, and are listed beside the whole-circuit
terms. In the whole circuit they are part of quantised_lsb.

2 Results
=========

The following table gives every term of delay_2ns (2.0 ns, fine range, true
count 12.8) and pulse_20ns (20 ns, coarse range, true count 15.86 to 15.90
from the width at the pin) on the whole circuit with the extracted core. Each
column is one `signoff sim signoff/pyrtic.toml BENCH --corner CORNER
--samples 0` run of revision 11d487d, launched at ready, or 300 ns after it
(`--at tlaunch=300n`) where the column says so.

==================  =====  =======  ======  ===========  =====  =======  ======  ===========
Term (LSB)          delay  delay    delay   delay        pulse  pulse    pulse   pulse
                    tt     ss_cold  ff_hot  ss_cold 300  tt     ss_cold  ff_hot  ss_cold 300
==================  =====  =======  ======  ===========  =====  =======  ======  ===========
pin_lsb             -0.16  -0.35    -0.07   -0.17        --     --       --      --
compare_lsb         -0.10  -0.18    -0.22   -0.11        -0.13  -0.22    -0.09   -0.23
window_lsb          +0.35  +0.87    +0.25   +0.57        +0.02  +0.08    +0.03   +0.11
reset_lsb           +0.24  +0.41    +0.21   +0.45        -0.22  +0.12    +0.05   +0.05
drift_lsb           +0.11  +0.17    +0.01   +0.19        +0.19  +0.19    -0.00   +0.27
residual_lsb        -0.17  -0.22    -0.30   -0.09        +0.41  +0.45    +0.39   +0.42
rounding_lsb        +0.39  +0.70    +0.26   +0.71        +0.39  +0.70    +0.26   +0.70
code_analog - true  +0.65  +1.41    +0.15   +1.54        +0.65  +1.32    +0.64   +1.32
quantised_lsb       -0.45  -0.21    +0.05   -0.34        +0.45  -0.18    +0.42   -0.17
error_lsb           +0.20  +1.20    +0.20   +1.20        +1.10  +1.13    +1.06   +1.15
==================  =====  =======  ======  ===========  =====  =======  ======  ===========

The figures behind the terms are as follows, in the plan's units.

===============  =====  =======  ======  ===========  =====  =======  ======  ===========
Figure           delay  delay    delay   delay        pulse  pulse    pulse   pulse
                 tt     ss_cold  ff_hot  ss_cold 300  tt     ss_cold  ff_hot  ss_cold 300
===============  =====  =======  ======  ===========  =====  =======  ======  ===========
window_skew_ps   54.3   136.1    39.8    88.7         31.1   105.3    36.0    135.5
reset_offset_mv  2.61   3.41     2.98    3.71         -1.97  0.82     0.57    0.34
vhold_drift_mv   2.44   2.04     2.34    2.00         7.02   5.20     7.27    5.36
rounding_ns      0.27   -0.51    0.60    -0.52        0.27   -0.49    0.60    -0.50
slope_mv_ns      4.44   3.33     5.58    3.31         3.53   2.66     4.43    2.67
===============  =====  =======  ======  ===========  =====  =======  ======  ===========

cmp_eod's own bench (`signoff sim signoff/pyrtic.toml cmp_eod`, revision
4a03b13, whose cmp_eod and core schematic are those of 11d487d) reads a lag
of 0.261, 0.296 and 0.254 ns and a kick of -0.50, +0.61 and -0.23 mV at tt,
ss_cold and ff_hot, so the lag is 0.10 to 0.12 LSB and the kick under 0.06
LSB, both inside their budgets.

3 Reading
=========

The rounding point is the largest term at every corner and the same in both
ranges: +0.26 to +0.70 LSB, because the comparator's first counted decision
leads the sink (design failure note "Rounding point of the discharge").
Without it, code_analog of pulse_20ns would be 16.16, 16.48 and 16.32, so
the coarse pulse would read 16 (within 1 LSB) at every corner, at ss_cold by
0.02 LSB only. The window adds
up to +0.87 LSB to the fine range at ss_cold, partly offset there by the
input matrix (pin_lsb -0.35) and the comparators (compare_lsb -0.18). These
terms cancel by chance, not by design. The reset offset and the drift are
1 to 3.4 mV against the plan's 1 mV, worth 0.1 to 0.4 LSB.

Launched 300 ns after ready at ss_cold, both benches read the same count and
nearly the same terms as launched at ready, so the errors are steady-state
ones and not settling after the wake. The window of delay_2ns is the one term
that moves, from 136.1 to 88.7 ps, and the reset offset and drift take up
most of the difference.
