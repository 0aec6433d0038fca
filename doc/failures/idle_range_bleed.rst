=====================================
Slow coarse current after wake
=====================================

1 Failure
=========

The core wake testbench showed the coarse charge current reaching 0.1 percent
of its final value about 200 ns after enable, at every corner, while the fine
range settled in about 70 ns.

2 Cause
=======

Both charge cascodes drained into one steering node and shared one cascode
gate line. With the fine range idle, its PMOS line was parked at vdd but its
cascode stayed biased. The source node of the idle fine array (four unit
drains and a 40 um cascode) then discharged through that cascode into the
steering node in subthreshold, which added a slowly decaying current to the
coarse charge current.

3 Fix
=====

Each range has its own cascode gate line, switched from the common bias when
the range is selected and parked at vdd when it is not. The taps of both
ranges use the same lines. The coarse range now settles in 80 ns to 91 ns
depending on the corner.
