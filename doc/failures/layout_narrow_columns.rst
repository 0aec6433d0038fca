========================================
Metal1 area of the narrow driver gates
========================================

1 Failure
=========

After the window-driver transmission gates were narrowed to 0.4 um (NMOS)
and 0.5 um (PMOS), the kit's DRC deck found four source and drain columns
under the Metal1 minimum area of 0.09 um2 (M1.d).

2 Cause
=======

Each column of a PCell is 0.16 um wide and as tall as the device, and the
via pad on it was only 0.21 um by 0.29 um. A 0.4 um column with its pad
came to 0.079 um2.

3 Fix
=====

The pad on every column is 0.26 um wide and 0.4 um tall, or as tall as the
device where it is narrower. The narrowest column now has 0.104 um2, and the
pads of a 0.13 um device stay 0.25 um apart.
