=============================================
Density rules on the routed control block
=============================================

1 Failure
=========

The flow's own DRC target (make drc, the platform's sg13g2_minimal deck on
6_final.gds) reported 15 items on the routed block, which was otherwise
clean (0 routing and 0 antenna violations).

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
runs. The density rules are left to the chip.
