==================================================
Failure note: core budgets at the supply crossings
==================================================

1 Failure
=========

On the core's schematic two budgets of Pyrtic architecture, Section 4, hold
at the sign-off corners and are missed where the supply crosses the process
and temperature. The following table gives the figures.

======================================  ======================  ========  ==============
Figure                                  Crossing                Crossing  Sign-off corner
======================================  ======================  ========  ==============
core_conv vhold_drift_mv (1 mV)         ss, -40 C, 1.32 V       1.12      0.61 (ss_cold)
ratio ratio_error_pct, coarse (1 %)     ff, 85 C, 1.08 V        -1.02     -0.70 (ff_hot)
======================================  ======================  ========  ==============

At the same crossings the fine range reads -0.72 percent and the vhold dip of
core_conv 1.12 mV, so both misses are small and move with the supply alone.

2 Cause
=======

The causes are not isolated. The coarse ratio error grows as vdd falls at
the fast corner, which points at the headroom of the matched PMOS units
above vcap. Those units keep only about 60 mV over their saturation voltage
at tt (failure note "Conversion gain of the core", Section 4). The drift at
high supply and cold has no candidate yet.

3 Fix
=====

No fix is simulated. The drain-source margins of the matched units and the
hold buffer's output over the discharge must be read at both crossings
before the core is resized.
