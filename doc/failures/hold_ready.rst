=====================================
Hold level not settled at ready
=====================================

1 Failure
=========

With the hold-node repairs and the shielded core layout, delay_2ns at ss_cold
on the extracted core still gave no result. At ready (112 ns) vhold was
40 mV above its final level and still falling, so vcap started the window
64 mV above vhold and never crossed it before the run ended. On the schematic
the same run converted, with 7.6 mV of reset offset.

2 Cause
=======

The hold buffer took its tail and pull-up bias from pbias, the line that also
biases both comparators. Its 5 uA leg slews about 0.3 pF of gates, so pbias
reached its level only about 40 ns after enable at ss_cold, and the 30 uA
pull-up started to lift vhold and vcap (1.5 pF together during the wake reset)
from 0.13 V only then. vhold overshot by 0.13 V and was still settling when
ready rose. The core wake bench missed it: its cores have no comparators on
pbias, and vcap is held by a source there instead of hanging on vhold.

A block bench of the core with the integrator in reset at ss_cold, whose bias
line carries the core's own load only, settled within 1 mV at 80 ns.

3 Fix
=====

The hold buffer gets its own bias line, phold: a third 5 uA leg from nbias
into a 12u/1u diode, parked at vdd in power-down like pdump. The hold loop is
unchanged (phase margin 74.7, 82.4 and 69.0 degrees at tt, ss_cold and
ff_hot). On the extracted core at ss_cold, delay_2ns now converts and reads
14 (+1.2 LSB) in the sign-off run. vhold at the reset's release is 0.3758 V,
the level that the core alone settles to, and the reset offset is 3.4 mV,
which is still open in signoff/pending.
