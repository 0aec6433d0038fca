=====================================
Hold buffer settling after wake
=====================================

1 Failure
=========

The first hold buffer (2.5 uA tail, 0.4 pF Miller capacitor, 1 pF output
capacitor, 15 uA pull-up) let vhold settle to 1 mV only 131 ns after enable at
ss_cold, against a core wake target of about 100 ns.

2 Cause
=======

In power-down the gate of the output device is parked at vss. After enable,
the pull-up first charges the output capacitor to vbase, and the gate of the
output device can then only slew at the tail current over the Miller
capacitor (6 mV/ns for 0.36 V). During that slew vhold overshoots, and it
recovers with a loop bandwidth of about 11 MHz.

3 Fix
=====

The tail was raised to 5 uA (a copy of the pbias diode), the Miller capacitor
cut to 0.3 pF, the output capacitor to 0.5 pF and the pull-up raised to
20 uA. The unity-gain frequency rose to about 21 MHz and the phase margin
stays at 76 degrees or more at every corner. vhold now settles within 100 ns at
ss_cold.
