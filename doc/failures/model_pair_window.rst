==============================================
Steering pair's window in the model at ss_cold
==============================================

1 Failure
=========

At ss_cold the model read the 2 ns delay as 11 (code 10.63), where the whole
circuit reads 14 (code_analog 13.95, record "Pyrtic delay sweep and hold
node"). Its core windows deck read the 1 ns window's charge window as
1.723 ns, and the injection as -55.9 mV from that window against +9.3 mV from
the 3 ns one. The figures are from signoff sim of the model_sweep bench at
ss_cold on revision 572bd61. With the 1 ns window's measures fixed and the
injection averaged over the windows that switch the pair, the model still
read 15 (crossing code 14.48).

2 Cause
=======

At ss_cold chg rises slowly (0.64 V 0.5 ns after the deck's source edge),
and the idle side of the steering pair passes its midpoint about 0.75 ns
after the capacitor side. A 1 ns gate window switches the capacitor side
fully but takes the idle side only to 0.20 V, so the pair is left part way
while 27 mV of charge still flows. The deck's pair measures then found the next
window's edges 150 ns later. Bounding each measure to its own window made
the run fail instead.

The model also took the pair's window as the events plus the timing deck's
skew at 3 ns (141.9 ps at ss_cold). On the core the pair's window less the
gate window is -51.5 ps at 1.5 ns and +115.5 ps at 3 ns at ss_cold, and
-55.5 ps at 1 ns and +44.5 ps at 3 ns at tt, so a skew from 3 ns lengthened
the 2 ns window by about 80 ps at ss_cold.

3 Fix
=====

The core windows deck bounds every measure to its own window and reads the
pair's window only where both gates pass their midpoint. A window that
leaves the pair part way joins the short windows' table, and a 1.5 ns window
was added, so at ss_cold the long terms come from 1.5 and 3 ns. The pair's
window less the gate window and the injection are interpolated in the gate
window between the long windows. With the block logs of the same ss_cold
run and a run of the revised core windows deck (through model/spice.py with
that run's header and netlist), the model reads 14 with a crossing code of
13.79.
