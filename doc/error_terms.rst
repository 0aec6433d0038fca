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
