=====================================================
Failure note: power-down leakage of cmp_ct
=====================================================

1 Failure
=========

With en low and both bias lines parked, one comparator drew 42 uA at tt,
and 186 nA at ff_hot once the first fix was in (bench cmp_ct, idd_off_na),
against an IP budget of 500 nA for everything.

2 Cause
=======

The power-down PMOS held y at vdd. With the bias lines parked, the sum node
floated high and turned the bottom mirror on, so the output clamp carried
a steady current from y into the mirror. After the sum node was pulled low,
y at vdd still fed the long NMOS devices (tail, mirror and the 1 um bias
mirrors) through the cascodes. At ff_hot a 1 um NMOS with its gate at vss
leaks about 10 nA per micrometre of width, because long channels have the
lower threshold in this process.

3 Fix
=====

The output inverter became a NOR with the local inverse of en, which holds
out low without driving y, so y and the inner nodes settle near vss. The sum
node is pulled to vss and the top-source gate to vdd in power-down. The two
bias mirrors that hang from vdd through PMOS diodes each got a short NMOS
switch in series, gated by en. The leakage is now 0.3 nA at tt and 19 nA at
ff_hot.
