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
  an eighth of the gate area of the old 40 um by 0.5 um cascode.
- The source of a switched-off cascode discharges into vcap or vdump, so at
  ss_cold it is recharged by Ich for up to 1 ns after the window opens. The
  ratio testbench therefore takes the charge slope from 40 to 90 percent of
  the window instead of 25 to 75 percent, and the charge of that edge is
  counted in window_error_ps.

The following table lists the devices that were added, removed or resized.

==========  ===========  =============================================  ==========================
Cell        Change       Devices                                        Size
==========  ===========  =============================================  ==========================
tvc         removed      xcasf, xcasc (cascodes into psteer)            40u/0.5u ng=4, 4u/0.5u
tvc         removed      xswpc, xswph (PMOS pair on psteer)             6u/0.13u each
tvc         removed      xsinkc (sink cascode into nsteer)              2u/0.5u
tvc         added        xswfc, xswfh (fine PMOS pair)                  12u/0.13u ng=4 each
tvc         added        xswcc, xswch (coarse PMOS pair)                1.5u/0.13u each
tvc         added        xcasfc, xcasfh (fine cascodes)                 10u/0.25u each
tvc         added        xcascc, xcasch (coarse cascodes)               1u/0.25u each
tvc         moved        xswnc, xswnh (NMOS pair, now on snk)           1u/0.13u each, unchanged
tvc         added        xsnkcc, xsnkch (sink cascodes)                 2u/0.5u each
tvc         added        xchpn, xchpp, xdispn, xdispp (gates)           0.4u and 0.5u, 0.13u
tvc         added        xchf, xdist, xdisf (kit inverters)             sg13g2_inv_1
tvc         renamed      xchd to xcht                                   sg13g2_inv_1
mirrors     added        xtapfs (fine tap replica switch)               6u/0.13u ng=2
mirrors     added        xtapcs (coarse tap replica switch)             6u/0.13u ng=4
mirrors     added        xnds (turnaround replica switch)               8u/0.13u ng=8
mirrors     resized      xtapfc (fine tap cascode)                      20u/0.5u ng=2 to 5u/0.25u
mirrors     resized      xtapcc (coarse tap cascode)                    16u/0.5u ng=4 to 4u/0.25u ng=4
mirrors     resized      xpcleg, xpcser, xpcdio (pcas at 20 uA)         16u/1u ng=4, 2u, 2u/2u ng=2
mirrors     added        xpdleg, xpdser, xpddio, xpdpk (pdump line)     4u/1u, 1u, 12u/1u, 0.5u
mirrors     added        xvbc (vbase decoupling)                        cap_cmim 8.2u x 8.2u
core        rewired      xdump (input vbase, bias pdump)                holdbuf pull=3, unchanged
==========  ===========  =============================================  ==========================

4 Results
=========

The following table gives ratio_error_pct (ratio testbench, signoff sim at
each corner, both ranges) before and after the repair. The first core is
shown with both slope intervals, and the new interval reads it worse, not
better.

===================================  ======  ========  ========
ratio_error_pct                      tt      ss_cold   ff_hot
===================================  ======  ========  ========
fine, first core, 25 to 75 %         -1.36   -0.86     -3.31
fine, first core, 40 to 90 %         -2.06   -1.04     -4.36
coarse, first core, 25 to 75 %       -2.05   -0.21     -3.56
coarse, first core, 40 to 90 %       -2.63   -0.33     -3.77
fine, repaired, 40 to 90 %           +0.11   +0.22     -0.17
coarse, repaired, 40 to 90 %         -0.20   -0.05     -0.70
===================================  ======  ========  ========

The 30-sample mismatch of the ratio at tt gave the following figures.

=======  ===========  ===============  ===========
Range    Mean ratio   Range of ratio   sigma/mean
=======  ===========  ===============  ===========
fine     16.0         15.85 to 16.14   0.50 %
coarse   2.0          1.962 to 2.013   0.66 %
=======  ===========  ===============  ===========

Both meet the 1 percent limit of ratio_mismatch.

5 Open item
===========

The recharge of the capacitor-side cascode source costs charge at ss_cold.
In core_conv the fine-range gain error (discharge time over window, against
16) is +0.27 percent at tt,
-2.11 percent at ss_cold and -0.24 percent at ff_hot (coarse range, 20 ns
window: +0.32, -0.34 and +0.18 percent). At ss_cold the switched-off cascode source follows vcap
down to the bottom of the discharge, is recharged from there when the next
window opens, and after the window closes it falls only to the level vcap has
reached. The difference grows with the ramp, so it acts as a gain error of
about 2 percent, about 40 ps at 2 ns, against the 30 ps budget of the
steering charge. At tt and ff_hot the cascode turns off above vcap, and the
two edges cancel. The first circuit read -0.9 percent at tt, -0.6 percent
at ss_cold and -2.5 percent at ff_hot on the same testbench.

The same charge shows in window_error_ps of the ratio testbench, which
compares the charge of the 4 ns fine window with the slope. The following
table gives it for both cores.

=========================  ======  ========  ========
window_error_ps            tt      ss_cold   ff_hot
=========================  ======  ========  ========
fine, first core             -33      -37       -20
fine, repaired               -62      -86       -86
coarse, first core           -44     -229      -297
coarse, repaired            -115     -183      -137
=========================  ======  ========  ========

A fix must keep the switched-off cascode from following vcap at ss_cold, for
example a cascode gate high enough that the cascode turns off above the top
of the ramp, which needs a cascode of lower density and so more gate charge
on pcasf. This is not done yet.
