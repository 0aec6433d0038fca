========================================
Shorted ports in the first core layout
========================================

1 Failure
=========

The first LVS run of the drawn core stopped before matching, because vcap was
shorted to vhold, pbias and vdd. A connectivity probe of Metal2 alone found
psteer joined to vcap, vdump and srcf in the PMOS row.

2 Cause
=======

The layout script took the source and drain columns of each MOS from the
Metal1 shapes of the kit's PCell. The PCell draws every column as two
overlapping rectangles, so each column was counted twice and the script
alternated source and drain over the copies. Both nets of a device then had
a via on the same column.

3 Fix
=====

The Metal1 of each PCell is merged before its columns are counted. LVS
then matched 123 devices and 14 ports.
