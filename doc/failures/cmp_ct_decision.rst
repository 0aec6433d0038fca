===========================
Decision time of cmp_ct
===========================

1 Failure
=========

cmp_ct decides in 0.55 ns at tt at r50 (decision_ns of the cmp_ct bench),
against an aim of about 0.15 ns, and the start and stop comparators of a
matched pair differ by 54 ps sigma over 30 fixed-seed samples, against 20 ps.

2 Cause
=======

The waveforms of the r50 case show where the time goes. y rests at about
0.95 V at tt, held by the clamp, and the output inverter's PMOS drives the
flop only once y is near 0.5 V, so y must slew by about 0.45 V on the net
current of the tails. A long slew spreads the delay with the mismatch of the
tails, the mirror and the inverter.

3 Trials
========

The following table gives the trials at tt. The first six rows ran the cmp_ct
bench through signoff sim on a copy of the cell with its sizes as parameters.
The later rows ran ngspice alone on the cmp_ct bench of revision 1c6f729 with
the trial cell in place and the kit sections and options of signoff's tt deck,
which reproduces the first row exactly. In the rows from "self-biased load"
on, the inputs are swapped so that y rises at the event, and y is loaded by a
self-biased inverter ahead of a replica gain inverter. None was kept.

==========================================  ========  =========  =================  =======
Change                                      decision  pulse      slow fall skew     idd
                                            (ns)      skew (ps)  (ps)               (uA)
==========================================  ========  =========  =================  =======
none                                          0.545     112        143                35.9
tails, top sources and mirror doubled         0.387     124        808                54.6
as above, weaker inverter NMOS                0.366     120        668                54.6
as above, NMOS current load for the output    0.474     125        1033               58.4
PMOS tail 12.5 uA, top sources 20 uA          0.550      -3        684                47.1
top sources 20 uA                             0.525      24        152                51.0
self-biased load 0.5/1 um, gain inverter      0.602     -49         -7                54.7
as above, load 0.3/0.6 um, gain 4 x load      0.577     -48        -41                57.5
gain 2 x load, output inverter 0.45/0.3 um    0.561     -55        -42                50.3
as above, input devices halved                0.520     -70         -2                50.1
tails 9.4 uA, top sources 18.75 uA            0.461     -32         52                58.0
as above, feedthrough cancelled at 0.75       0.428     -13          5                58.1
as above, feedthrough cancelled at 1          0.398      12        -24                58.1
cancelled at 0.75, PMOS from z onto y         0.493      -2         65                59.9
cancelled at 0.75, top sources 6/0.2 um       0.449       0        114                53.4
cancelled at 0.75, self-biased load on z      0.411       2         14                85.2
at 0.75, mirror 2/0.5, inverters 0.26 um      0.539     -45        -25                63.8
first row, mirror 2/0.5 um                    0.592     162        126                35.9
first row, mirror 2/0.5 um, top 20 uA         0.599      66        149                46.7
first row, mirror 4/1 um, top 20 uA           0.728     138        227                46.8
==========================================  ========  =========  =================  =======

A weaker NMOS or a current load does not raise the output threshold, because
the PMOS itself needs about 0.6 V of gate drive. A 12.5 uA PMOS tail slows the
fall through r10 on a 1 ns edge to 1.4 to 2.0 ns, which the fall-time mode
cannot take. The 20 uA top sources balanced the pulse-mode skew (+26, -22 and
+32 ps at tt, ss_cold and ff_hot), but over 30 mismatch samples the r10 case
never decided in sample 20 and the pair read 62 ps sigma. At r10 only the
PMOS pair's 6.25 uA moves y against 20 uA standing in the top sources and the
mirror, whose mismatch then takes the margin.

The small-swing rows show three further limits. First, once y swings only
about 0.1 V past the threshold, the gain inverter's output becomes the slow
node, because it is driven by the small overdrive of y, and a wider gain
inverter loads y with its Miller capacitance. Second, each 200 ps input edge
couples through the drain overlap of the input devices (about 1.5 fF at
6 V/ns, some 9 uA) into one side of the summing stage, which pushes y the
wrong way for most of the edge. Gate-only devices of 0.75 times the input
width on the other side put a like charge into the mirror side and saved about
30 ps. Third, a 2 um by 0.5 um mirror, which would narrow the pair difference,
slows the mirror path, so the delay returns to that of the first row. The
trial at 0.428 ns was committed as revision 0cf9aa4 and failed over mismatch
(note "Small-swing summing node of cmp_ct").

4 Fix
=====

Not built. The cell of revision c64d98c is kept. A decision near 0.15 ns
needs the input-edge kick removed where it arises and more signal current per
unit of capacitance at y than the folded stage gives within 75 uA, and the
gain stage's offset must stay well below the swing that the PMOS pair alone
gives at r10, checked over 30 mismatch samples.
