===============================
Header leakage in power-down
===============================

1 Failure
=========

The first leakage run at ff_hot (signoff sim, leakage bench) gave 998 nA
against the 500 nA limit. A split of the supply by block (an operating point
of the same deck with one zero-volt source per block) put 786 nA in pwr.

2 Cause
=======

The logic-rail header was drawn as two 100 um PMOS with 20 fingers each. The
kit's PMOS threshold falls with the width of each finger, so 5 um fingers
leak far more than wide ones. At ff_hot, 1.32 V and 85 C, with vddl at
vss, one 100 um header device leaks 340 nA with 5 um fingers, 36 nA with
25 um fingers and 7 nA with 50 um fingers (an operating point of kit
devices).

3 Fix
=====

Each header device now has two 50 um fingers. The same split then gives
120 nA in pwr and 308 nA for the whole IP from vdd and vdrv.
