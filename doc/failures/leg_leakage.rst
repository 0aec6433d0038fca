=====================================
Power-down leakage of the bias legs
=====================================

1 Failure
=========

With enable low, the core drew 168 nA from vdd at ff_hot, against a budget of
tens of nA for the analog blocks, and the iref pin drew another 60 nA.

2 Cause
=======

In power-down the pbias and pcas lines are parked at vdd, so the NMOS legs
that feed them (4u/1u, gate at vss) hold the full supply across their
channel. The kit model gives such a device 59 nA at ff, 1.32 V and 85 C. The
reference diode saw the same voltage from the opened pin. A 0.13 um device of
the same width leaks 10 nA there, so the leakage is not simply subthreshold
current of the long device.

3 Fix
=====

Each of these legs has a series NMOS switch driven by ena, which stacks the
off devices. The following table gives the supply currents with enable low at
ff_hot.

==============  =======  =======
Current         Before   After
==============  =======  =======
vdd             168 nA   42 nA
iref pin        60 nA    5 nA
==============  =======  =======
