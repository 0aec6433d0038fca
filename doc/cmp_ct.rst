==========================================
cmp_ct start and stop comparator record
==========================================

1 Design
========

cmp_ct is the continuous-time comparator used twice, for the start and the
stop event. Complementary NMOS and PMOS input pairs on 6.25 uA tails feed a
folded summing stage with 12.5 uA top sources, whose output node y drives an
inverter into the event flop. The inp devices of both pairs drain into the
output side and the inn devices into the mirror side, so a rising input on
inp decides directly on y and a falling input on inn decides through the
bottom mirror. The cell is that of revision c64d98c.

2 Figures
=========

The following table gives the cmp_ct testbench at the three sign-off corners.
The testbench drives 200 ps edges through 1 kOhm against ideal references at
r10, r50 and r90, and 1 ns edges for the slow figures. decision_ns is the
delay at r50, pulse_skew_ps is a falling input on inn less a rising one on inp
at r50, and idd_off_na is one comparator in power-down with its bias lines
parked.

==================  =======  ========  =======
Figure              tt       ss_cold   ff_hot
==================  =======  ========  =======
decision_ns          0.545    0.717     0.497
pulse_skew_ps        112.4    113.6      65.7
rise_skew_ps          80.3     98.4     123.8
slow_fall_skew_ps    142.8    179.2     171.4
slow_pulse_skew_ps  -104.3   -165.2     -83.5
idd_ua                35.9     27.9      43.3
idd_off_na            0.30    0.020      19.5
==================  =======  ========  =======

The figures come from signoff sim of the testbench of revision 48323c6 at
each corner (--samples 0, --schematic), run from a configuration outside
signoff/ that included signoff/pyrtic.toml and held a copy of this cell with
its sizes as parameters at their drawn values. cmp_ct is not drawn, so no
figure here comes from an extracted layout.

3 Matched pair
==============

The testbench also drives a start and a stop comparator from one rising edge
at r50, each through its own 1 kOhm, with both on one pair of bias diodes as
in the converter. pair_diff_ps is the stop's delay less the start's. The row
cmp_pair_mismatch of signoff/pyrtic.toml holds it over 30 fixed-seed mismatch
samples at tt to at most 60 ps at three sigma, the 20 ps sigma of the
comparator term in the error budget.

Over 30 samples (--samples 30 -j 1, same configuration) pair_diff_ps reads
-127.7 to +89.5 ps with a sigma of 54.4 ps, so the row reads 158.0 ps and is
missed. The design failure note "Decision time of cmp_ct" gives the cause and
the trials.
