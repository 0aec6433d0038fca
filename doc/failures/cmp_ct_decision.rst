=====================================
Failure note: decision time of cmp_ct
=====================================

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

The following table gives the trials at tt (cmp_ct bench on a copy of the cell
with its sizes as parameters). None was kept.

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
==========================================  ========  =========  =================  =======

A weaker NMOS or a current load does not raise the output threshold, because
the PMOS itself needs about 0.6 V of gate drive. A 12.5 uA PMOS tail slows the
fall through r10 on a 1 ns edge to 1.4 to 2.0 ns, which the fall-time mode
cannot take. The 20 uA top sources balanced the pulse-mode skew (+26, -22 and
+32 ps at tt, ss_cold and ff_hot), but over 30 mismatch samples the r10 case
never decided in sample 20 and the pair read 62 ps sigma. At r10 only the
PMOS pair's 6.25 uA moves y against 20 uA standing in the top sources and the
mirror, whose mismatch then takes the margin.

4 Fix
=====

Not built. The decision time and the pair difference need y to rest just above
the output threshold, or a second gain stage whose threshold sits close to the
rest level of y, with the r10 and r90 margins checked over mismatch.
