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
its sizes as parameters at their drawn values. ``signoff sim
signoff/pyrtic.toml cmp_ct --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out
build/cmp_kept`` at revision 9e8e8e0 gives every figure of the table again.
cmp_ct is not drawn, so no figure here comes from an extracted layout.

3 Matched pair
==============

The testbench also drives a start and a stop comparator from one rising edge
at r50, each through its own 1 kOhm, with both on one pair of bias diodes as
in the converter. pair_diff_ps is the stop's delay less the start's. The row
cmp_pair_mismatch of signoff/pyrtic.toml holds it over 30 fixed-seed mismatch
samples at tt to at most 60 ps at three sigma, the 20 ps sigma of the
comparator term in the error budget.

The row reads the pair from a deck of its own, the cmp_pair bench, which
holds the same pair subcircuit, edge and reference without the testbench's
eleven other comparators: a sample takes 7 s there against about a minute
in the whole testbench. Its netlist differs, so its 30 samples are other
draws. They read -177.2 to +73.0 ps with a sigma of 54.8 ps about a mean of
-25.3 ps, so the row reads 139.1 ps and is still missed (``signoff sim
signoff/pyrtic.toml cmp_pair -j 2``, and the clean-clone CI run of revision
fa5d770). The nominal pair decides in 541.6 ps
there. The figures below are those of the whole testbench.

Over 30 samples (--samples 30 -j 1, same configuration) pair_diff_ps reads
-127.7 to +89.5 ps with a sigma of 54.4 ps, so the row reads 158.0 ps and is
missed. ``signoff sim signoff/pyrtic.toml cmp_ct --corner tt --samples 30 -j 2
--out build/cmp_pair_kept`` at revision 9e8e8e0 reads the same, and every case
of the testbench decides in all 30 samples. The design failure note "Decision
time of cmp_ct" gives the cause and the trials.

4 Small-swing trial
===================

A small-swing version of the cell was built and measured, and was not kept.
Its y node was loaded by a self-biased inverter, so y rested about 0.1 V
below the threshold of a replica gain inverter, which drove the output
inverter. The tails were raised to 9.4 uA and the top sources to 18.75 uA,
the input devices were narrowed to 1.5 um and 3 um, and gate-only devices
on the opposite side of the summing stage took the input edge's overlap
charge. The following table gives the testbench for the kept cell and for the
trial cell at the three sign-off corners.

==================  ======  ========  ======  ======  ========  ======
Figure              kept                      trial
------------------  ------------------------  ------------------------
\                   tt      ss_cold   ff_hot  tt      ss_cold   ff_hot
==================  ======  ========  ======  ======  ========  ======
decision_ns          0.545   0.717     0.497   0.428   0.618     0.361
pulse_skew_ps        112.4   113.6      65.7   -13.3   154.5     -49.3
rise_skew_ps          80.3    98.4     123.8    39.4    53.0      67.1
slow_fall_skew_ps    142.8   179.2     171.4     4.6   109.8      13.9
slow_pulse_skew_ps  -104.3  -165.2     -83.5   -29.9    50.6     -30.9
idd_ua                35.9    27.9      43.3    58.1    40.4     106.1
idd_off_na            0.30   0.020      19.5    0.49   0.037      26.8
==================  ======  ========  ======  ======  ========  ======

The trial figures come from the cell of revision 0cf9aa4, run with
``signoff sim signoff/pyrtic.toml cmp_ct --corner tt,ss_cold,ff_hot
--samples 0 -j 2 --out build/cmp_small``. The kept cell, restored by
revision 9e2c57c, is the one of section 1 and its figures are those of
section 2.

Over 30 mismatch samples at tt (``signoff sim signoff/pyrtic.toml cmp_ct
--corner tt --samples 30 -j 2 --out build/cmp_pair_s`` at revision 0cf9aa4)
the trial cell read pair_diff_ps from -91.8 to +111.0 ps with a sigma of
58 ps, no better than the kept cell. Six samples gave no value, because the
r10 case on a 1 ns edge never decided (the rise in samples 1 and 16, the
fall in samples 2, 8, 9 and 29), so the row cmp_pair_mismatch was not
measured. The failure note "Small-swing summing node of cmp_ct" gives the
cause.

The following table compares both cells against the aims of the design review
for the comparator.

=============================  ===================  =====================
Aim                            kept cell            trial cell
=============================  ===================  =====================
decision in about 0.15 ns      0.545 ns, missed     0.428 ns, missed
both directions within 20 ps   missed everywhere    met at tt only
pair within 20 ps sigma        54 ps, missed        58 ps, missed
decides in all 30 samples      yes                  6 of 30 lost at r10
idd_off_na at ff_hot           19.5                 26.8
=============================  ===================  =====================
