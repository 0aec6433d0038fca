=====================================
Kept cells in the OpenROAD flow
=====================================

1 Failure
=========

With dont-touch on every kept kit cell of rtl/ctrl.sv, set before the
floorplan, the first runs of flow/run.sh stopped. Timing-driven global
placement stopped with RSZ-3006 ("Failed to insert buffer before loads for
net listen"), because arm_flop/RESET_B was dont-touch. Clock tree synthesis
then stopped with ODB-0370, first on the clock pin of arm_flop and then on
that of eod_clock_gate. The floorplan's grid step also skipped every marked
cell in global_connect (ODB-0383), so their supply pins had no net in the
database.

2 Cause
=======

listen drives nine loads, four of them kept (the resets of the three event
flops and window_gate's B input), and the Liberty fanout limit is 8. The
resizer buffers a net towards a subset of its loads and cannot split off a
dont-touch pin. The tree builder built trees for start_evt and stop_evt as
well as clk. It moves every register sink of a clock net onto its tree,
which needs arm_flop's clock pin on start_evt and the clock gate's pin on
clk.

3 Fix
=====

flow/keep.tcl gives the kept loads of listen their own copy of it through
an sg13g2_buf_1, marks that copy dont-touch, connects the supplies of every
cell with the platform's global connections and marks the cells after that.
The copy only delays the fall of listen at the window gate, which closes a
timed-out window whose result is overrange in any case.

The clock gate is not marked, since the kit has it in one size only. The
tree is built on clk alone (CTS_ARGS with -clk_nets clk and the flow's other
tree settings), so the event clocks reach their flops through the kept delay
gates only, as in rtl/ctrl.sv. The final netlist holds every kept cell in
its original size, which flow/report.py checks in each run.
