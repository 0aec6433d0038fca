=====================================
Control logic in the OpenROAD flow
=====================================

1 Design
========

ctrl is taken from rtl/ctrl.sv to a routed block by the stock
OpenROAD-flow-scripts flow of the ihp-sg13g2 platform. flow/run.sh runs the
flow's own Makefile with flow/config.mk and the constraints flow/ctrl.sdc,
and every output is written under build/flow. The flow reads the RTL with
its slang front end and synthesises it onto sg13g2_stdcell.

The kit cells that rtl/ctrl.sv instantiates by name form the event order,
the event path and the charge window. The level latches, the order pair with
its buffer and grant inverters, the and gates and delay gates of both chains,
the four event flops, stop_allow, stop_invert and window_gate are marked
dont-touch before the floorplan, so no repair step resizes, removes or
buffers them. The note "Control logic edge selection and event order" gives
their function. The clock gate eod_clock_gate is left
unmarked, because the tree builder rewires its clock pin and the kit has it
in one size only. Before the cells are marked, the kept loads of listen get a
buffered copy of it, and the supplies of the kept cells are connected. The
clock tree is built on clk alone, and the event clocks reach their flops
through the kept order pair and delay gates only. The design failure note
"Kept cells in the OpenROAD flow" gives the failures that led to this.

2 Settings
==========

The following table lists the flow settings that differ from the
platform's defaults.

==========================  ==================================================
Setting                     Value
==========================  ==================================================
SYNTH_HDL_FRONTEND          slang
CORNERS                     slow fast
SLOW_LIB_FILES              kit Liberty sg13g2_stdcell_slow_1p08V_125C
FAST_LIB_FILES              kit Liberty sg13g2_stdcell_fast_1p32V_m40C
HOLD_SLACK_MARGIN           0.10 ns
CORE_UTILIZATION            45 percent
PLACE_DENSITY               0.60
MAKE_TRACKS                 pitch 0.48 um (x) and 0.42 um (y), Metal1 to Metal5
FASTROUTE_TCL               layer adjustment 0.3, Metal2 to Metal5
CTS_CLUSTER_SIZE            8
CTS_BUF_DISTANCE            100 um
CTS_ARGS                    the settings above, with -clk_nets clk
SKIP_CTS_REPAIR_TIMING      1
POST_CTS_TCL                set ::clock_tree_built 1, source the SDC,
                            repair_timing_helper, detailed_placement
PRE_FLOORPLAN_TCL           dont-touch on the kept cells
FILL_CELLS                  sg13g2_fill_1 sg13g2_fill_2, no decap cells
POST_FINAL_REPORT_TCL       worst setup and hold slack at each corner
NUM_CORES                   2
==========================  ==================================================

3 Constraints
=============

clk is a 400 MHz clock (2.5 ns). start_evt and stop_evt clock the event
flops and are clocks of their own, in one group that is asynchronous to
clk. start_meta and stop_meta synchronise the event flops into clk. The
order pair's cross-coupled inputs and its inputs from the level latches are
not timed (set_disable_timing), so each grant flop is clocked by its own
event. armed is set up at stop_flop against the same event edge (a
multicycle of 0). The start reaches arm_flop through the pair's buffer and
the stop reaches stop_flop through an and gate that is no faster, so a stop
that follows the start by the pair's margin still finds the flop armed. It
has no hold check, since the order of the events is the data that stop_flop
samples. early is set up at stop_flop against the same stop edge in the same
way. The paths from arm_flop and start_flop to early_flop are false paths,
because the pair orders them and start_seen only asserts the flop's reset. eod_clk is a clock generated from clk through the clock gate.
OpenSTA times no path into that port, so check_setup lists it as the one
unconstrained output. check_setup also lists the order pair as one
combinational loop, although its cross-coupled arcs are disabled, and the
GATE_N pins of the two level latches as unclocked, because listen drives
them and they only hold while ctrl listens.

The derate is 0.95 early and 1.05 late on cells and nets. Clock uncertainty
is 0.10 ns for setup and 0.05 ns for hold. Inputs are driven by sg13g2_buf_4
and outputs load 10 fF. Once the tree is built, the port budgets count from
the mean clock arrival at the registers. The following table gives the
budgets against clk.

==================================  ========  ========
Ports                               max (ns)  min (ns)
==================================  ========  ========
rst_n, mode, range, edge pins       0.5       0.0
eod (input)                         1.8       0.3
every output but eod_clk            0.5       0.0
==================================  ========  ========

The eod budgets are the latest decision of cmp_eod, 0.7 ns before the next
rising edge, and the earliest, 0.3 ns after its clock.

4 Results
=========

Slack is the worst of the slow and fast corners after routing, with the
parasitics extracted by the flow. Violations add the detailed router's DRC
errors, the antenna-violating nets after routing and the items of the
platform's KLayout deck on the final GDS. The following table gives the
figures of the flow bench, run as ``make -s flow-bench`` on revision
fc46938.

==============================  ==============================================
Figure                          Value
==============================  ==============================================
setup_slack_ns                  0.0407 (fast corner, arm_flop to stop_flop)
hold_slack_ns                   0.1148 (fast corner)
violations                      0 (routing 0, antenna 0, DRC 0)
cells after synthesis           217, 3,979 um2
instances after routing         296, 4,632 um2, fill aside
die                             129.1 um x 129.1 um, core 8,491 um2
run time                        1 min 36 s for the bench
==============================  ==============================================

The worst setup slack at the slow corner is 0.1548 ns, on the same path. On
revision 8a8abf9, before the event order, the fast corner read 0.1556 ns on
arm_flop to stop_flop, when arm_flop was clocked by the raw start. The path
now passes the pair's buffer, a nand3, an inverter and stop_allow, and the
stop side gained one and gate.

The deck runs with its density rules off, so the block DRC does not check
density. Those rules take the global density and 800 um windows, which are
set by the chip's fill and not by a block alone. With them on, the deck
reported 15 items on the block of revision 8a8abf9. That check was not
run again on revision fc46938. The skipped check is on the pending list
under flow_density, and the design failure note "Density rules
on the routed control block" gives the items and an attempt with the stock
flow's fill.

5 Gate-level bench
==================

The logic bench (``make logic-bench``) runs the self-checking bench and the
reset test twice, first on the RTL with the timed cell models of
tests/logic/kit_cells.sv and then on 1_2_yosys.v from the flow's synthesis
step with the kit's own Verilog models. The figures failures and
unknown_outputs are the sums of both runs. The kit's models have no delays,
so the kept instances take the delays of kit_cells.sv from
tests/logic/kept_cells.sdf (Icarus -gspecify). The design failure note
"Gate-level bench on the kit's models" gives the reason.

On revision 4438972 both runs read 0 failures and 0 unknown outputs, and
``make logic-bench`` took 8 s, synthesis included. With the planted fault
no_latency_comp applied to a copy of that revision, each run read 107
failures (214 in all) and no unknown output.
