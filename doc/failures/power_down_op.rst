==================================
Operating point with en low
==================================

1 Failure
=========

The whole-circuit benches start with en low. At ss_cold (delay_2ns) and at
tt (rise_1ns) ngspice could not find the operating point: gmin stepping and
source stepping failed on the switched logic rail vddl and on a bench
flip-flop, and the run stopped with "timestep too small" at the first
timepoint.

2 Cause
=======

With the header off, vddl was held only by the leakage of the header and of
the 157 logic cells, so the rail and every internal node of ctrl had no
defined DC level. The matrix was close to singular, and the logic nodes on the
dead rail could settle in any state.

3 Fix
=====

pwr now has a rail discharge switch, a 1 um NMOS from vddl to vss gated by
enb. It pulls the dead rail to vss, so ctrl has a defined state in
power-down, and it only sinks the header's own leakage while en is low. This
alone still left the operating point failing with KLU, so the sign-off
configuration also sets rshunt = 1e12, a 1 TOhm resistor from every node to
ground. At 1.32 V each such resistor carries 1.3 pA, so a few thousand nodes
add a few nA to the leakage figure, which is less than 2 percent of its
500 nA limit. With both, source stepping finds the operating point.

4 Second failure
================

With the cascoded reference stack of the mirror bank, the clean-clone CI run
of revision c64d98c lost the operating point of rise_1ns and of the modes
bench at ss_cold: gmin stepping and source stepping failed, and the
transient's own operating point stopped at a bench flip-flop. Both benches
hold mode1 and mode0 low, so the unpowered logic's input devices are off as
well, and the stack adds nodes that only leakage defines in power-down (the
line diodes' replica switches and the reference diode's source). Parking
those nodes at vdd in the schematic core did not help, because the singular
rows stayed in ctrl. The same deck with 1e10 Ohm shunts converged by source
stepping (extracted core, ss_cold, op alone). rise_1ns and the modes bench now
set rshunt = 1e10 themselves. 0.1 nS on vcap moves it by under 5 uV in a
conversion, and neither bench reads a current. The leakage bench keeps the
configuration's 1e12 Ohm.
