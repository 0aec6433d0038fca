===================================================
Control logic edge selection and event order
===================================================

1 Edge selection
================

ctrl samples fall1, fall2 and swap on the same clock edge as mode and range,
when it first configures and at every re-arm, so a selection changed between
conversions on one enable is taken at the next re-arm. The input matrix has
four gates on each comparator input. The following table gives their
numbering.

================  ======  =================
Comparator input  Gate    Source
================  ======  =================
start +           sel0    vin1
start +           sel1    r90
start +           sel2    r50
start +           sel3    vin2
start -           sel4    r10
start -           sel5    vin1
start -           sel6    r50
start -           sel7    vin2
stop +            sel8    vin1
stop +            sel9    r10
stop +            sel10   r50
stop +            sel11   vin2
stop -            sel12   r90
stop -            sel13   vin1
stop -            sel14   r50
stop -            sel15   vin2
================  ======  =================

Each comparator's output rises at its event. An edge that rises through r50
closes the input on + and r50 on -, and a falling edge closes them the other
way round. In the delay mode the first input is vin1, or vin2 with swap, and
the second input is the other one. fall1 selects the falling edge of vin1
and fall2 that of vin2. Pulse mode measures vin1 from the edge that fall1
selects to the opposite edge. The rise and fall time modes ignore the edge
pins. Exactly four selects are high once ctrl is configured, one on each
comparator input, and all are low before. The following table gives the
decode.

=====  ==============================  ============================
mode   Selection                       Selects
=====  ==============================  ============================
00     rise time                       sel0 sel4 sel8 sel12
01     fall time                       sel1 sel5 sel9 sel13
10     high time (fall1 = 0)           sel0 sel6 sel10 sel13
10     low time (fall1 = 1)            sel2 sel5 sel8 sel14
11     vin1 rises, vin2 rises (000)    sel0 sel6 sel11 sel14
11     vin1 rises, vin2 falls (010)    sel0 sel6 sel10 sel15
11     vin1 falls, vin2 rises (100)    sel2 sel5 sel11 sel14
11     vin1 falls, vin2 falls (110)    sel2 sel5 sel10 sel15
11     vin2 rises, vin1 rises (001)    sel3 sel6 sel8 sel14
11     vin2 rises, vin1 falls (101)    sel3 sel6 sel10 sel13
11     vin2 falls, vin1 rises (011)    sel2 sel7 sel8 sel14
11     vin2 falls, vin1 falls (111)    sel2 sel7 sel10 sel13
=====  ==============================  ============================

The pins are given in the order fall1, fall2, swap. With the high side on
vin1 and the low side on vin2, an NMOS high side's dead times are read with
100 and 011, and a PMOS high side's with 000 and 111.

2 Event order
=============

2.1 Design
----------

The order of the raw start and stop edges is decided ahead of the window
flops, by a cross-coupled pair of kit nand3 gates on the comparator outputs.
The first output to rise holds the pair until it falls again. The start
request passes one sg13g2_buf_1 before the pair, so a stop that comes less
than that buffer's delay after the start wins. Edges too close to order are
therefore read as stop first, and no stop edge before the start is read as a
count.

An output that is already high when listen rises has made no edge. A level
latch on each output (sg13g2_dllr_1, transparent while listen is low and
cleared by the output falling) keeps it out of the pair, and out of its
delay chain through an and gate, until it has fallen once.

The start grant clocks arm_flop, which allows the stop flop. A stop grant
before any start sets early_flop, which masks the stop flop. In the delay
mode early holds until listen falls, so the window times out and ovr is set.
In the other modes start_flop clears it, one flop delay after the early
stop's own edge has passed the stop flop, and the next stop edge closes the
window. The window itself is formed as before. Both events pass an
sg13g2_and2_1 and two sg13g2_dlygate4sd3_1 to their flops, and both window
edges leave the flops on Q. The following table lists the kept cells of the
order.

============  ==============  ================================================
Instance      Cell            Function
============  ==============  ================================================
start_level   sg13g2_dllr_1   start output high at arming
stop_level    sg13g2_dllr_1   stop output high at arming
start_lean    sg13g2_buf_1    start request, the order margin
start_block   sg13g2_nand3_1  order pair, start side
stop_block    sg13g2_nand3_1  order pair, stop side
start_grant   sg13g2_inv_1    start grant
stop_grant    sg13g2_inv_1    stop grant
arm_flop      sg13g2_dfrbp_1  a start was granted (armed)
early_flop    sg13g2_dfrbp_1  a stop was granted before any start (early)
stop_allow    sg13g2_nor2_1   armed and not early, the stop flop's D
start_gate    sg13g2_and2_1   start chain input, fresh outputs only
stop_gate     sg13g2_and2_1   stop chain input, fresh outputs only
============  ==============  ================================================

2.2 Stop first
--------------

In the delay mode a stop edge between arming and the start edge means
shoot-through. It sets ovr, and the conversion still ends through the
time-out. Its count is not a measurement. It reads the time-out window, 63
on the fine range and about 39 on the coarse range. This holds when the
start input was already past its edge at arming as well, so a host that arms
between the start and stop edges of one dead time reads ovr once.

In the other modes a stop edge before the start is ignored, and the window
closes on the next stop edge at least 0.81 ns after the start (the clearing
of early with the bench's cell delays). An earlier stop edge is ignored too,
and the window waits for the next one or times out.

A start output that falls and rises again within the level latch's release
(0.16 ns with the bench's cell delays) reaches its chain when the latch
releases. In pulse mode with a stop 0.1 ns before the start, the window is
56 ps short and a 2.0 ns pulse reads 12 instead of 13.

A start pulse shorter than the delay gates pass (about 0.25 ns) still arms
the stop flop without clocking the start flop, as arm_flop did before. The
comparators do not make such pulses, and the bench does not test them.

2.3 Margin
----------

The order margin is the interval from the start edge to the latest stop
edge that is still read as first. The following table gives it from the
logic bench (``make logic-bench``, cell delays of tests/logic/kit_cells.sv)
on revision f8ece9d, and from the kept cells on kit transistors (``make -j2
order-cells``, deck tests/logic/kept_cells_order.sp) on revision 40754b0.
The deck drives both events through a kit inverter pair and scans the stop
edge in 10 ps steps. The margin lies between the two intervals given.

====================  ===========================  ===========================
Run                   Stop read first up to (ps)   Stop taken from (ps)
====================  ===========================  ===========================
logic bench, RTL      85                           95
logic bench, gates    85                           95
kit cells, tt         52                           62
kit cells, ss_cold    93                           103
kit cells, ff_hot     31                           41
====================  ===========================  ===========================

The margin lies between 31 ps (ff_hot) and 103 ps (ss_cold), so short
delays stay start first. A stop 0.2 ns after the start reads 1 and a stop
0.5 ns after it reads 3 in the logic bench, as before.

The deck also forms the window at chg (10 fF) with the present cells and,
beside them, with the former event capture (two delay gates per event,
arm_flop on the raw start). The following table gives the window less the
event interval for a 1.0 ns interval. The intervals of 0.3 and 2.0 ns read
within 2 ps of these. The deck leaves out the core and the comparators, so
its figures compare the two sets of cells and are not the window at the
steering pair.

=========  ===================  ===================
Corner     Present cells (ps)   Former cells (ps)
=========  ===================  ===================
tt         -19.6                -21.2
ss_cold    -37.7                -41.5
ff_hot     -15.3                -15.9
=========  ===================  ===================

3 Verification
==============

The logic bench covers every delay selection, both pulse polarities and the
rise and fall time modes, with the selection changed at each re-arm on one
enable. For each it reads an interval of 2.0 ns as 13, raises no event from
inputs already past their edges at arming, and sets ovr (delay mode) or
ignores a stop before the start. The delay and pulse modes take stops 0.1,
0.3 and 0.6 ns before the start. On revision f8ece9d it read 0 failures and
0 unknown outputs on the RTL and on the synthesised netlist.
On the whole circuit, with the core extracted and ctrl as its kit cells,
three runs used the new pins. The delay_fall bench (vin1 falling to vin2
rising, 2.0 ns, fine range) is a row of the sign-off at every corner; its
figures are in the README's results and on the pending list. The swap case,
vin2 falling to vin1 rising (`signoff sim signoff/pyrtic.toml delay_fall
--corner tt --samples 0 --at fall1=0 --at fall2=1 --at swap=1`, revision
fac8fe9), read 15 where 13.19 is true at the pins (+1.81 LSB), with the
comparator term +0.88 LSB and the pins' own +0.39 LSB, as delay_fall reads
with vin1 falling. The delay_2ns bench with swap = 1, fall2 = 1 and the stop
edge 0.3 ns ahead of the start read 63 with ovr set at tt (signoff sim of
revision d562903).
