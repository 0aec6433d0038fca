==================================
Small-swing summing node of cmp_ct
==================================

1 Failure
=========

The small-swing comparator of revision 0cf9aa4 decided in 0.428 ns at tt at
r50, but over 30 fixed-seed mismatch samples at tt (``signoff sim
signoff/pyrtic.toml cmp_ct --corner tt --samples 30 -j 2 --out
build/cmp_pair_s``) the r10 case on a 1 ns edge never decided in six of them,
the rise in samples 1 and 16 and the fall in samples 2, 8, 9 and 29. The pair
read 58 ps sigma against 20 ps, no better than the cell it was to replace.
At the sign-off corners (``--corner tt,ss_cold,ff_hot --samples 0 -j 2 --out
build/cmp_small``) a falling input at r50 was 154 ps slower than a rising one
at ss_cold, and idd_off_na read 26.8 at ff_hot.

2 Cause
=======

y was loaded by a self-biased inverter of 0.3 um and 0.6 um at minimum length
(130 uS at 6 uA, threshold 0.62 V at tt) and read by a replica gain inverter
of twice its size. At r10 only the PMOS pair's 9.4 uA moves y, which then
swings about 70 mV either side of the load's threshold. The threshold
difference between the load and the replica, estimated at 20 mV sigma for
devices this small, and the 1 um by 0.25 um mirror's current error across the
load take most of that margin, so in some samples y stays on one side. The
same offsets move the time at which y crosses the threshold, so the decision
ranged from 0.357 to 0.553 ns over the samples.

At ss_cold the r50 level of 0.54 V leaves little headroom for either tail,
so the pair that holds the decided state runs short of current, and more so
after a falling input. In power-down y is held low, and the load's 2 um PMOS
header then leaks into y at ff_hot. A 0.6 um header brought idd_off_na to
23.0 at ff_hot (ngspice alone on the cmp_ct bench of revision 1c6f729 with the
trial cell in place).

3 Fix
=====

The cell was returned to that of revision c64d98c by revision 9e2c57c. Longer
inverters (0.26 um) and a 2 um by 0.5 um mirror, which would narrow the
offsets, brought the decision back to 0.54 ns at tt, as the trial table of the
note "Decision time of cmp_ct" shows.
