=====================================================
Failure note: saturated summing stage in cmp_ct
=====================================================

1 Failure
=========

The first cut of the start and stop comparator took 0.9 ns at r10, 2.5 ns at
r50 and 4.4 ns at r90 at tt (bench cmp_ct), against a target well under 1 ns.

2 Cause
=======

While inp is below inn, both input pairs steer their whole tail currents to
one side, whatever the common mode, because the lower input always has
headroom. The top sources (10 uA each) were smaller than the two tails
together (15 uA), so the right-hand NMOS cascode cut off and its source node
rose to about vdd. The output node y then sat at vdd, which drove the PMOS
cascode and the top source into the linear region. At the next crossing these
nodes had to swing back by 0.3 to 1.1 V on a few microamperes. The 1 um
mirror and top-source devices made the nodes heavy and slowed the recovery
further.

3 Fix
=====

The top sources were raised to 12.5 uA, as much as both tails together, and
given their own short-channel gate line, so no branch of the folded stage
cuts off. A PMOS clamp from y into the mirror side, gated by the cascode
bias, holds y 0.2 to 0.4 V below vdd at rest. The bottom mirror and cascodes
were shortened to 0.3 and 0.5 um. The delays at tt then fell to 0.50, 0.56 and
0.72 ns.

4 Open points
=============

The delay still depends on which pair decides. A rising input past r10 is
helped by the NMOS pair as well, while one past r90 loses the PMOS pair, so
delay_r90 exceeds delay_r10 by 230 ps at tt and 330 ps at ss_cold against a
target of about 150 ps. A 1.5 to 1 ratio of NMOS to PMOS tail current brought
the 1 ns edge skew (rise_skew_ps) to 48 ps at tt and at most 118 ps at the
corners, but moved the pulse-mode skew to 224 ps at tt and 366 ps at ss_cold,
above the 60 ps aim and near the 375 ps budget. A tail current switch that
hands the PMOS tail current to the NMOS pair at high common mode is the next
step.
