==========================================
Clocked kick of the end-of-discharge latch
==========================================

1 Failure
=========

The first cmp_eod was a PMOS-input StrongARM with an SR latch, clocked by
eod_clk, whose input pair sat directly on vcap and vhold. On the first
circuit, within 0.2 ns of each clock rise in the discharge, vcap moved
+4.3, -0.3 and +9.9 mV and vhold +16.3, +3.2 and +30.8 mV at tt, ss_cold
and ff_hot, so every decision was taken against a differential error of
-12, -3.5 and -21 mV. One fine LSB is 12.5 mV on the capacitor, so the
error was 1 to 2 LSB and moved with the corner.

The same comparator was run once more in the present cmp_eod bench at tt,
where the core's sink drives vcap into 1 pF and the hold buffer drives vhold.
The following table gives the deviation of each input from its ramp between
0.1 and 0.3 ns after a latch edge.

=====================  ==============  ================
Figure                 first edge      edge at crossing
=====================  ==============  ================
vcap (mV)                  +7.2            +10.9
vhold (mV)                +20.5            +18.1
vcap less vhold (mV)      -13.4             -7.3
=====================  ==============  ================

Averaged over the clock, the same pair also took 14 fC from vcap before the
crossing (input_charge_mv 14.2).

2 Cause
=======

The tail of the input pair was switched by the clock. At each rising edge
the pair formed its channels and the regenerating drains swung by most of
the supply, and both charges reached vcap and vhold through the gates. vhold
moved more than vcap because it carries 0.5 pF against 1 pF and its buffer
cannot follow a sub-nanosecond step.

3 Fix
=====

cmp_eod now has a continuous-time preamplifier of two PMOS stages ahead of
the latch, and no clocked device has its gate on vcap or vhold. The first
stage (60 uA tail, rppd loads) is on whenever en is high. The second stage
(40 uA tail, rppd loads) is switched on by act, which is ctrl's dis. The
PMOS StrongARM and the SR latch sit behind the second stage, so the latch's
kick, about 0.15 V of common mode on the second stage's outputs, reaches the
inputs only through two stages of reverse isolation.

The following table gives the figures of the cmp_eod bench (signoff sim) at
each corner. kick_mv is the largest deviation of vcap less vhold over all
latch edges of the discharge, lag_ns the delay of the preamplifier's output,
sampled at the latch edges, behind the crossing of vcap and vhold, and the
delays are from the latch clock to eod for a held input.

======================  =======  ========  ========
Figure                  tt       ss_cold   ff_hot
======================  =======  ========  ========
kick_mv                   -0.30     -0.21     -0.29
kick_vcap_mv               0.21      0.25      0.20
kick_vhold_mv              0.47      0.32      0.49
input_charge_mv            0.00      0.04     -0.02
lag_ns                     0.28      0.28      0.25
offset_mv                 -0.16     -0.17     -0.15
delay_1mv_ps                951      1426       745
delay_3mv_ps                869      1298       678
delay_10mv_ps               779      1165       603
preamp_ua                   173       139       206
idle_ua                      72        58        83
off_na                      0.8       0.1      55.0
======================  =======  ========  ========

preamp_ua is the supply current of cmp_eod during the discharge, latch
included, and idle_ua the current while en is high and act is low. The
offset is the systematic one of the schematic, read at 0.4 mV a clock.

In the whole-circuit delay_2ns run at tt, rerun by hand with vcap, vhold and
eod_clk saved (second stage 4u/0.5u and latch inputs 6u/0.18u, before the
offset change), vcap less vhold moved by at most 0.21 mV across any of the 15
latch edges of the discharge, vhold stayed within 1.4 mV of its reset value
through the conversion, and the twelve edges before the crossing read
"above", for a count of 12. With the present sizes delay_2ns still reads 12
at tt (error -0.8 LSB) and pulse_20ns 17 at ss_cold (error +1.15 LSB, as
before the change).

4 Remaining points
==================

The first stage draws its current for the whole time that en is high, not
only during the discharge, because an input pair switched on at the start of
the discharge leaves its channel charge on vcap (the design failure note on
the channel charge of a switched cmp_eod input pair). At ff_hot cmp_eod
leaks 54.8 nA in power-down, against 33.9 nA for the first comparator in a
hand-run deck of the block alone, most of it in the kit cells. The offset
sigma from mismatch is about 3.1 mV at tt (design failure note on the cmp_eod
offset), above the 2 mV aimed at.
