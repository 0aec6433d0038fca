=======================================
Systematic error of the current ratio
=======================================

1 Failure
=========

The ratio testbench (core alone) read 15.78 and 1.959 at tt and 15.47 and
1.929 at ff_hot against 16 and 2, so the systematic ratio error reached
-3.3 percent (fine) and -3.6 percent (coarse) against 1 percent.

2 Cause
=======

The static drain voltages of the matched units were not the cause. A DC
sweep of vcap from 0.45 V to 0.65 V with the currents held on it (core_bias)
gave a ratio within 0.3 percent of 16 and 2 at every corner in both ranges,
although the units' drains differed by up to 10 mV.

The error came from the ramp itself. Each charge cascode drained into the
common node of the steering pair (psteer), and the closed switch into vcap
went into triode as vcap rose, so psteer followed vcap with a gain of 0.25
(fine) to 0.6 (coarse). The capacitance of psteer then took part of Ich
throughout the ramp. With vcap driven by a source at 7.6 mV/ns in the coarse
range at tt, the current into vcap was 0.24 uA below the DC value, and 10
times less at a tenth of the slope, which marks a capacitive current. During
the discharge the NMOS steering node followed vcap too, but with less
capacitance, so the two errors did not cancel. Separate steering nodes for
the two ranges and a smaller fine cascode did not help (15.74 and 1.954 at
tt).

3 Fix
=====

The steering switches now sit between the units and the cascodes, with one
cascode on each side of each pair, so the node that carries the charge
current (the cascode source) stays at a fixed voltage whatever vcap does. The
discharge sink is built the same way. The discharge taps and the NMOS
turnaround diode carry a replica of the closed switch at the same current
density, so every matched unit sees the same drain voltage in both ranges.
The matched units themselves are unchanged.

Two effects of the new order had to be handled.

- A cascode turns on at every window edge and kicks its gate line with its
  gate charge, and during the fine ramp its gate-drain capacitance carries
  about 1 uA into pcasf. On the old 5 uA pcas line this moved the cascode
  sources by 15 to 30 mV and the fine charge current by about 1 percent. pcas
  now runs at 20 uA, and the cascodes run at 8 uA/um with 0.25 um channels,
  a quarter of the gate area at the old 2 uA/um.
- The source of a switched-off cascode discharges into vcap or vdump, so at
  ss_cold it is recharged by Ich for up to 1 ns after the window opens. The
  ratio testbench therefore takes the charge slope from 40 to 90 percent of
  the window instead of 25 to 75 percent, and the charge of that edge is
  counted in window_error_ps.

The following table lists the devices that were added, removed or resized.

RESULTS_DEVICES

4 Results
=========

The following table gives the systematic ratio (ratio testbench, signoff sim
at each corner, both ranges) before and after the repair.

RESULTS_RATIO

The 30-sample mismatch of the ratio at tt gave the following figures.

RESULTS_MISMATCH

5 Open item
===========

The recharge of the capacitor-side cascode source costs charge at ss_cold.
In core_conv the fine-range gain error (discharge time over window, against
16) is RESULTS_GAIN. At ss_cold the switched-off cascode source follows vcap
down to the bottom of the discharge, is recharged from there when the next
window opens, and after the window closes it falls only to the level vcap has
reached. The difference grows with the ramp, so it acts as a gain error of
about 2 percent, about 40 ps at 2 ns, against the 30 ps budget of the
steering charge. At tt and ff_hot the cascode turns off above vcap, and the
two edges cancel. The first circuit read -0.6 percent at ss_cold and
-2.5 percent at ff_hot on the same testbench.
