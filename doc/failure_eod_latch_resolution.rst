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

The latch inputs are 6u/0.18u (W/L of 33, about the same area as before), the
tail is 4 um and the cross-coupled pair 2 um (PMOS) and 1 um (NMOS). The
following table gives the delay from the latch clock to eod in the same
hand-run deck at ss_cold, for inputs held on each side of vhold.

=========  ==============  ==============
Input      2u/0.5u inputs  6u/0.18u inputs
=========  ==============  ==============
0.5 mV     not decided     1290 to 1310 ps
1 mV       not decided     1160 to 1210 ps
2 mV       1370 to 1410 ps 1050 to 1090 ps
10 mV      1010 to 1060 ps 810 to 860 ps
=========  ==============  ==============

The slow-ramp thresholds at ss_cold are now within 0.25 mV. A decision at
1 mV still leaves about 1 ns before the next rising edge, where ctrl samples
eod.
