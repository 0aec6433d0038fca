============================================
Off-grid vias and short tracks in the core
============================================

1 Failure
=========

The kit's DRC deck found 44 vias and Metal2 pieces off the 5 nm grid, all in
the rows of kit cells, and three Metal3 tracks under the minimum area of
0.144 um2 (M3.d).

2 Cause
=======

The via offsets of the kit cells' pins were taken as the centres of their
pin shapes, and two of them (inv_1 A at 0.4675 um, nor2_1 B at 1.4125 um)
lie between grid points. A track that serves a single pin was drawn only
0.4 um long, which is 0.08 um2.

3 Fix
=====

The pin offsets are rounded onto the grid inside their pin shapes, and every
track is at least 1 um long. The deck then found no violation.
