==================================================
Phase margin of the hold buffers on the drawn core
==================================================

1 Failure
=========

With both buffer loops opened in the extracted core, the dump buffer had
54.3, 58.5 and 50.1 degrees of phase margin at tt, ss_cold and ff_hot, with
the charge current on vcap and the discharge current drawn from vdump (fine
range), and the hold buffer had 61.4, 69.5 and 55.3 degrees with the reset
closed. The specification asks for at least 60 degrees at every corner after
extraction (row hold_stability). The same loops in the core's schematic read
74.8 and 75.1 degrees at tt, and the bench of the row had opened the loops
in the schematic, so the drawn core never reached it.

The runs are those of hold_loop (signoff sim of revision e31a2c3), which now
opens each loop at the gates of its buffer's feedback input device (both
halves) in the extracted core, with cmp_eod and the top level's route
estimates on vcap and vhold, and measures twelve states: both ranges, each
buffer, the reset open and closed, and every setting of chg and dis.

2 Cause
=======

The layout script joined every net with tracks in more than one channel on a
Metal4 spine left of the rows. The buffers' NMOS sat in the core's NMOS row,
their PMOS in the PMOS row six rows higher, and their Miller networks in the
compensation row near the top, so each first-stage output (out1) and mirror
node (mir) ran on tracks from the left edge to the buffer and on spines over
most of the core's height. The extracted netlist carried 103 and 134 fF on
out1 of the hold and dump buffers, 73 and 94 fF on their mir, 40 fF between
the dump buffer's mir and its own out1 and 31 fF between that mir and the
hold buffer's out1. The schematic has none of it. The mirror pole fell, the
second pole moved in with the load on out1, and the coupling across the
mirror's output device added lag.

Setting the capacitances of one node group to zero in a copy of the extracted
netlist of attempt 1 below, and rerunning its hold_loop deck at ff_hot with
ngspice, gave back 7 degrees for the mir nodes,
5.5 degrees for the out1 nodes and 3 degrees for the couplings between them.

3 Attempts
==========

=========  ==========================  ========================
Layout     out1 / mir, hold and dump   least margin, degrees
=========  ==========================  ========================
before     103, 134 / 73, 94 fF        54.3, 58.5, 50.1
1          71, 93 / 53, 63 fF          62.6 (tt), 58.4 (ff_hot)
2          24, 31 / 12, 16 fF          68.5, 73.6, 63.7
3          24, 31 / 12, 16 fF          68.6, 73.6, 64.0
=========  ==========================  ========================

Before, the buffers' devices sat in the shared NMOS and PMOS rows and their
Miller networks in the compensation row. Attempt 1 moved the buffers' PMOS
into a row of their own above the NMOS row and the Miller networks beside the
load capacitors. Attempt 2 put the Miller networks, the buffer PMOS and the
buffer NMOS in three rows in that order, with out1 and mir on spines beside
their pins, between the core's NMOS row and its turnaround rows. Attempt 3
moved those three rows below the capacitor row, at the bottom of the core.

Margins are at tt, ss_cold and ff_hot (hold_loop, signoff sim: before on
revision e31a2c3, attempt 1 on an uncommitted change of layout/core.py on
that revision, attempt 2 on revision 8c696e5, attempt 3 on revision
7884e5f).

4 Rows of the converter
=======================

Attempt 2 met the phase margin, but its buffer rows lay between the NMOS row,
which holds the sink and reset switches, and the cell row of their drivers.
The gates gdis, gnds, rstd and rstx took about 20 fF more wiring each (72 fF
on gdis against 51 fF). In the clean-clone CI run of revision f8bf063 the
rounding point moved from 0.91 to 0.54 ns at ss_cold, delay_fall read +3.13
LSB at ss_cold against +2.13 before, and the 4.0 ns fine end of range_end
read 27 with ovr at ss_cold. Attempt 3 puts the buffer rows at the bottom of
the core, so that the switch gates carry 45 to 50 fF as before and the
rounding point is 0.92 ns at ss_cold again (delay_2ns, signoff sim of
revision 7884e5f).

The fine end still reads 27 with ovr at ss_cold (analog code 26.60), and
delay_fall +3.14 LSB (clean-clone CI run of revision 89f5c12). Both are runs
of the slow corner in which the count reads high. A delay_2ns run of each
layout at ss_cold with the hold node saved shows why. With the earlier layout,
vhold was still rising from below when the reset opened, so vcap was left 2.3
mV below vhold just before the window opened (379.35 against 381.69 mV at
117.0 ns). With the redrawn buffers vhold settles from above, and vcap is
within 0.1 mV of vhold there (381.33 against 381.42 mV). The earlier layout's
reset error was worth about -0.24 LSB, and it hid that much of the positive
window and rounding terms (window_skew and rounding_point on the pending
list). Without it, the fine end at ss_cold passes the overrange code. The
reset is not made worse again to hide those terms. range_end stays on the
pending list until the timing redraw of the core takes up the window and the
rounding point.

5 Fix
=====

Attempt 3 is kept. The buffers' devices have three rows of their own at the
bottom of the core: the Miller networks, then the buffer PMOS, then the buffer
NMOS. The PMOS drains and the NMOS gates meet in the one channel between the
two MOS rows, so mir has tracks in two channels and out1 in three, all next to
the buffers. Those two nets per buffer join their tracks on a Metal4 spine at
their leftmost pin, which crosses only the buffer MOS rows, since those hold
first and second metal alone. The compensation is unchanged. The worst state
is the dump buffer with the charge current on vcap and the discharge current
drawn from it, where its output device carries the least current. Core DRC and
LVS are clean, and the area grew from 43,925 to 46,267 um2.
