==================================================
Channel charge of a cmp_eod input pair switched on
==================================================

1 Failure
=========

The first preamplifier of cmp_eod had its PMOS input pair (24u/0.25u per
side, 40 uA tail) switched on by act, that is by ctrl's dis at the start of
each discharge. In the cmp_eod bench at tt the pair took 8.6 fC from a held
vcap2 between act rising and the first decision (enable_step_mv 8.6). On the
core's own ramp the net charge that cmp_eod took from vcap, from before the
charge window to the crossing, was 9.3 fC, so vcap crossed vhold 9.3 mV late
(input_charge_mv 9.3, about 0.75 fine LSB and 1.9 ns of discharge).

2 Cause
=======

A conducting PMOS holds an inversion charge under its gate, and the gate node
supplies the mirror charge. The pair was off during the charge window and
turned on at the start of the discharge, when vcap is far above vhold, so the
vcap device stayed off at first and formed its channel only as the ramp
brought vcap near vhold. That charge came out of the integration capacitor,
added to the charge the sink must remove and never returned before the
decision. The overlap capacitance of the pair to the common source, which
rose by about 0.4 V when the tail was switched on, added to it.

The charge does not depend on how fast the stage is or on the clock, and it
cannot be trimmed out with a dummy, because the inversion charge at the
crossing follows the bias current, the temperature and the corner.

3 Fix
=====

The input pair is now biased whenever en is high, so it is already conducting
while the reset holds vcap on vhold, it gives its channel charge back to vcap
as the window raises vcap, and it takes the same charge again as the
discharge returns vcap to vhold. The net charge over a conversion is then
zero to within the change of bias between the reset and the crossing. act
switches only a second stage, whose turn-on disturbs the first stage's
outputs for a few hundred picoseconds and leaves no charge on vcap once they
have settled.

The following table gives the net charge that cmp_eod takes from vcap over a
conversion, expressed as the shift of vcap at the crossing (input_charge_mv of
the cmp_eod bench, signoff sim).

============================  =======  ========  ========
Preamplifier                  tt       ss_cold   ff_hot
============================  =======  ========  ========
input pair switched by act      9.35       --        --
input pair on with en           0.00      0.04     -0.02
============================  =======  ========  ========

The cost is the first stage's current (60 uA) and the 5 uA bias leg for the
whole time that en is high, not only for the discharge.
