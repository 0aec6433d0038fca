=============================================
Decision lag of cmp_eod in the model
=============================================

1 Failure
=========

The first cut of the model predicted 14 for the 2 ns delay at tt, where the
whole circuit reads 13 (code_analog 13.48). It took the decision lag of
cmp_eod from the cmp_eod bench, 0.262 ns, which moved the model's crossing by
+0.10 LSB and past the rounding boundary.

2 Cause
=======

The cmp_eod bench reads its lag from the preamplifier output, sampled at the
latch edges, against the crossing of vcap and vhold. The latch does not decide
on the value at its edge. In the whole-circuit run of delay_2ns at tt,
composed by model/spice.py from the sign-off netlist with cmp_eod's inner
nodes saved, the thirteenth edge came 83 ps after the crossing. The
preamplifier output was still 1.9 mV on the "above" side at that edge, and
it crossed zero 172 ps later. The latch still decided "below", with eod
falling 1.0 to 1.2 ns after the edge, because the preamplifier output keeps
falling at about 10 mV/ns while the latch regenerates. The preamplifier's
delay and the latch's aperture nearly cancel, so neither figure alone gives
the decision.

3 Fix
=====

The model reads the decision itself. The deck model/decks/eod_edge.sp
discharges 24 kit capacitors at about the core's discharge slope, each
crossing vhold 60 ps later than the one before around the same latch edge,
and reads which cases decide "below" where ctrl samples eod. The lag is the
midpoint between the latest crossing still read "below" and the earliest
read "above". It holds the preamplifier's delay, the latch aperture, the kick
and the offset together, at the corner's own slope.

The first version of that deck drove every case from one kit clock gate.
At tt the weak gated clock delayed the decisions and put the lag at -149 ps
(signoff sim of the model bench at tt, revision d61f43a). At ss_cold the
gated clock reached only 0.66 V and no case decided at all (make
model-sweep, revision 1d34b15). Each case now has its own clock gate and
load, as cmp_eod has in ctrl, and its sink starts 2 ns before the edge, so
the spread of the capacitor over the corners moves the crossings by 0.2 ns
at most.
