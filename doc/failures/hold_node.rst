=====================================
Hold node moved by the dump buffer
=====================================

1 Failure
=========

In the first whole circuit vhold was 380 mV at ss_cold when the reset
opened and 370 mV when the window opened, so vcap started 12.8 mV (1.3 coarse
LSB) above its reference. vdump stepped by 17 to 26 mV when Ich left it, and
vhold moved with it.

2 Cause
=======

The dump buffer took vhold as its input, so every step of vdump reached the
reset level and the cmp_eod reference through the buffer's input pair. The
core conversion testbench (core_conv), extended to read vhold at every rising
clock edge from the window's opening to the last decision, gave a drift of
1.46 mV at tt, 1.34 mV at ss_cold and 1.69 mV at ff_hot on the first core.

With each buffer following vbase on its own, two further paths remained.

- Both buffers took their tail and pull-up currents from pbias. A window edge
  steps vdump by about 120 mV at ff_hot, which moved pbias by 1.8 mV through
  the pull-up of the dump buffer, and the pull-up and tail of the hold buffer
  then moved vhold by about 1.2 mV. A run with the hold buffer's input tied to
  an ideal level showed the same drift, so this path did not pass through
  vbase.
- The input pair of the dump buffer kicks vbase by up to 5 mV at each window
  edge. The hold buffer follows only part of that kick, because the kick lasts
  a few nanoseconds against a loop bandwidth of about 20 MHz.

3 Fix
=====

vhold and vdump have their own unity-gain buffer of vbase, and neither
buffer's input is the other's output. vhold carries only the reset switch and
the cmp_eod input. vbase, the tap of the 45 kOhm divider, is decoupled with
0.1 pF of cap_cmim. The dump buffer takes its bias from its own copy of pbias
(pdump, a fourth 5 uA leg of the reference into its own 12 um by 1 um diode).

Two other changes were simulated and rejected. An RC of 54 kOhm and 0.1 pF in
front of the dump buffer's input slowed the settling of vbase after wake so
much that vhold drifted by 7.6 mV at ss_cold. A larger output capacitor on the
dump buffer cut the step of vdump, but 1 pF left 59.8 degrees of phase margin
at ff_hot with Idis pulled out of vdump, and 2 pF with a 30 uA pull-up left
62 degrees.

4 Results
=========

The following table gives the hold figures of the repaired core. Drift,
reset offset, the level at ready and the return after a re-arm come from
core_conv (fine range, 2 ns window, and coarse range, 20 ns window, the
reset released 110 ns after enable and the window opened 5 ns later). The
settling after wake comes from core_wake, where the reset is open.

=======================================  ======  ========  ========
Figure                                   tt      ss_cold   ff_hot
=======================================  ======  ========  ========
vhold_drift_mv, fine, first core          1.46      1.34      1.69
vhold_drift_mv, fine                      0.79      0.61      0.80
vhold_drift_mv, coarse                    0.47      0.77      0.45
reset_offset_mv, fine                    -0.34     -0.39     -0.47
reset_offset_mv, coarse                  -0.36     -0.40     -0.49
vhold_ready_mv (core_conv), fine          0.02      0.40      0.07
vhold_return_ns, fine                     26.0      27.1      24.8
vhold_settle_ns (core_wake), fine         66.0      87.9      53.3
=======================================  ======  ========  ========

The re-arm case lets the discharge run 11 ns past the crossing and closes
the reset 1.25 ns after it stops, which leaves vcap 42 mV (ss_cold), 53 mV
(tt) and 67 mV (ff_hot) below vhold. With the overrun set to 11.5 ns
(--at tover=11.5n), vcap is 44.2 mV below vhold at ss_cold and vhold returns
within 1 mV of its final value 27.5 ns after the reset closes. The 12-clock
same-range re-arm (30 ns from the reset closing to ready) covers this with
2.5 ns to spare at ss_cold.

The buffers' phase margins from hold_loop, which opens each buffer's loop
with its own load (the hold buffer idle and with vcap on the reset switch,
the dump buffer at zero, sourced and full steered current), are as follows.

==========================================  ======  ========  ========
Phase margin (deg)                          tt      ss_cold   ff_hot
==========================================  ======  ========  ========
hold buffer, idle                            87.8      95.7      81.9
hold buffer, vcap on the reset switch        74.8      82.9      69.1
dump buffer, no steered current              80.6      88.4      74.8
dump buffer, Idis pulled out of vdump        74.7      82.4      69.4
dump buffer, Ich and Idis on vdump           95.6     104.0      89.5
hold_loop.phase_margin_deg                   74.7      82.4      69.1
==========================================  ======  ========  ========
