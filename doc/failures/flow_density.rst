=============================================
Density rules on the routed control block
=============================================

1 Failure
=========

With its density rules on, the platform's sg13g2_minimal deck (the deck of
the flow's own DRC target) reported 15 items on 6_final.gds of the flow
bench run of revision 8a8abf9. The block was otherwise clean, with 0 routing
and 0 antenna violations.

2 Cause
=======

Every item was a density rule, one for each rule. The following table lists
them.

======================================  ======================================
Rule                                    Window
======================================  ======================================
AFil.g/g1, GFil.g                       global Activ and GatPoly density
M1.j/k to M5.j/k                        global Metal1 to Metal5 density
AFil.g2/g3, M1Fil.h/k to M5Fil.h/k      any 800 um x 800 um area
TM1.c/d, TM2.c/d                        global TopMetal1 and TopMetal2 density
======================================  ======================================

The block is 121.5 um square without fill, so its own density is not that
of the chip. An 800 um window cannot lie inside it at all. The chip's fill
sets these densities.

3 Fix
=====

flow/run.sh runs the same deck on the same GDS with its densityRules switch
set to false, and the flow bench counts that report. The switch turns off
the 15 rules above and LBE.i, a maximum global LBE density that the block
met. Every width, space, via, pin and forbidden-layer rule of the deck still
runs. The density check of the block is therefore skipped and left to the
chip, and it is on the pending list under flow_density.

4 Attempt with the stock fill
=============================

The stock flow has a metal fill step (density_fill with the platform's
fill.json), which runs when USE_FILL is 1. Its rules cover Metal1 to
TopMetal2, and it has none for Activ or GatPoly. flow/run.sh was run once
with USE_FILL=1 on revision 145c43b, and the deck was run on the filled
6_final.gds with the density rules on and off. The following table gives the result.

==============================  ==============================================
Figure                          Value
==============================  ==============================================
fill shapes                     842 on Metal2 to TopMetal2, none on Metal1
items, density rules on         13 (TM1.c/d and TM2.c/d met)
items, density rules off        0
setup and hold slack            0.1556 ns and 0.1118 ns, as without fill
==============================  ==============================================

The densities of the filled block, measured on its GDS over the die, were
15.6, 7.5, 9.6, 20.9 and 23.6 percent on Metal1 to Metal5, against a
minimum of 35 percent. Activ and GatPoly stayed at 15.7 and 9.2 percent,
against minima of 35 and 15 percent. The fill step was therefore not added
to the flow, and the density rules stay off.
