===========================================
cmp_eod latch unresolved at the slow corner
===========================================

1 Failure
=========

Two latches behind the cmp_eod preamplifier failed to resolve small inputs
within the 1.25 ns high phase of eod_clk at ss_cold.

An NMOS-input StrongARM on diode-loaded preamplifier outputs (about 0.53 V
common mode at ss_cold) made no decision at all for held inputs of 1, 3 and
10 mV in the cmp_eod bench (signoff sim at ss_cold), so eod kept its cleared
state and the delay figures read 11 to 64 ns.

A PMOS-input StrongARM with 2u/0.5u inputs, on the 0.13 V outputs of the
second stage, decided 2 mV in 1.4 ns from the clock edge and left inputs of
0.5 and 1 mV undecided. A hand-run deck of cmp_eod alone, with a slow ramp
of 0.1 mV/ns, then found the first "below" decision at -1.7 mV on a falling
input and the first "above" at +1.5 mV on a rising one, a hysteresis that
acts on the discharge ramp as a fixed offset of -1.7 mV. At tt both
thresholds were within 0.03 mV.

2 Cause
=======

A decision that is not complete when the clock falls is reset with both
latch outputs low, the SR latch receives neither set nor reset, and eod keeps
its previous value. At ss_cold the NMOS threshold is near the 0.53 V input
common mode of the first latch, and the second latch's inputs (W/L of 4, at
about 0.9 V of gate drive) gave too little transconductance for the
regeneration to start early enough.

3 Fix
=====

The latch inputs are now 8u/0.25u (W/L of 32), the tail is 4 um, and the
second stage ahead of the latch runs near weak inversion, so the latch starts
from a larger imbalance. The cross-coupled pair is 4u/0.25u (PMOS) and
2u/0.5u (NMOS) for matching (design failure note on the cmp_eod offset). The
following table gives the delay from the latch clock to eod for held inputs
at ss_cold in the cmp_eod bench (signoff sim).

=========  ===============  ==============
Input      2u/0.5u inputs   present latch
=========  ===============  ==============
1 mV       not decided      1426 ps
3 mV       1270 to 1310 ps  1298 ps
10 mV      1010 to 1060 ps  1165 ps
=========  ===============  ==============

The first column comes from the hand-run deck. On its slow ramp the
present latch decides within 0.25 mV of vhold at ss_cold in both
directions, and a decision at 1 mV leaves about 1 ns before the next rising
edge, where ctrl samples eod.
