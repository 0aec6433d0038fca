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
1.46 mV at tt and 1.69 mV at ff_hot on the first core.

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

RESULTS_HOLD

The re-arm case discharges vcap for 11 ns past the crossing, which leaves it
RESULTS_STEP below vhold when the reset closes 1.25 ns after the discharge
stops. A same-range re-arm must therefore wait for vhold to return within
1 mV, RESULTS_RETURN at ss_cold, before the window may open.

The buffers' phase margins from hold_loop, which opens each buffer's loop
with its own load (the hold buffer idle and with vcap on the reset switch,
the dump buffer at zero, sourced and full steered current), are as follows.

RESULTS_LOOP
