=====================================
Pre-mirror current and finger width
=====================================

1 Failure
=========

The first operating point of the core had the fine charge current at 214 uA
instead of 80 uA, and the NMOS turnaround line at 0.98 V. The fine pre-mirror
leg was drawn as one 32 um finger at L = 1 um beside the 4 um reference
diode, and it carried 89 uA where 40 uA was expected.

2 Cause
=======

The threshold voltage of the kit's sg13_lv MOS model depends on the width of
each finger. The following table gives the gate voltage of diode-connected
devices of equal density at the typical corner (a .op of kit devices).

=====================  ==========  ==============
Device                 Current     Gate voltage
=====================  ==========  ==============
NMOS 4u/1u, ng=1       5 uA        0.307 V
NMOS 32u/1u, ng=1      40 uA       0.259 V
NMOS 32u/1u, ng=8      40 uA       0.307 V
PMOS 22.5u/1.5u, ng=1  20 uA       vdd - 0.554 V
PMOS 45u/1.5u, ng=1    40 uA       vdd - 0.688 V
PMOS 45u/1.5u, ng=2    40 uA       vdd - 0.554 V
=====================  ==========  ==============

A ratio set by total width alone is therefore wrong whenever the finger widths
differ.

3 Fix
=====

Every ratioed device is built from fingers or instances of the width of its
unit (ng = W / unit width). This covers the pre-mirror leg, both line diodes,
the cascodes of each range and the turnaround cascode. The fine charge current
is now 85 uA at the typical corner, set by the unmatched pre-mirror, and the
charge-to-discharge ratio is 16.0 at DC with vcap at mid-ramp.
