# =============================================================================
# ctrl.sdc                             timing constraints of ctrl
# =============================================================================
# Read by every step of the flow, and again once the clock tree is built
# (post_cts.tcl sets ::clock_tree_built first). Port budgets then count from
# the mean clock arrival at the registers.

source /opt/signoff/sdc.tcl

set clk_period 2.5

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
# 400 MHz count clock. discharge_q and clear_q take its falling edge, and the
# clock gate eod_clock_gate passes it to eod_clk during the discharge.
create_clock -name clk -period $clk_period [get_ports clk]

# The comparator events clock the event flops: arm_flop directly, start_flop
# and stop_flop through the kept delay gates. They are no faster than the
# count clock.
create_clock -name start_evt -period $clk_period [get_ports start_evt]
create_clock -name stop_evt  -period $clk_period [get_ports stop_evt]

# eod_clk leaves through the clock gate as the comparator's clock
create_generated_clock -name eod_clk -source [get_ports clk] -divide_by 1 \
  [get_ports eod_clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# The events are asynchronous to clk: start_meta and stop_meta synchronise
# start_seen and stop_seen into it, and listen releases the event flops long
# before an event can come. The two events are timed against each other.
set_clock_groups -asynchronous -group [get_clocks {clk eod_clk}] \
  -group [get_clocks {start_evt stop_evt}]

# A stop 0 ps after the start must find stop_flop armed: armed is set up at
# stop_flop against the same event edge, delayed by the stop chain.
set_multicycle_path 0 -setup -from [get_clocks start_evt] -to [get_clocks stop_evt]
# The order of the two events is the data that stop_flop samples, so armed
# has no hold edge to meet at stop_flop.
set_false_path -hold -from [get_clocks start_evt] -to [get_clocks stop_evt]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# -----------------------------------------------------------------------------
# Derates: 5 percent on cells and nets, early and late
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Port budgets against the count clock
# -----------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# host pins: rst_n, mode and range
set host_inputs [get_ports {rst_n mode1 mode0 range}]
set_input_delay {*}$outside -max 0.5 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs

# cmp_eod decides after eod_clk, at the slowest 0.7 ns before the next rising
# edge (the late-decision case of the logic bench) and at the fastest 0.3 ns
# after its clock.
set_input_delay {*}$outside -max 1.8 [get_ports eod]
set_input_delay {*}$outside -min 0.3 [get_ports eod]

# outputs into the converter core and to the host
set data_outputs [get_ports {sel* chg dis rst eod_clr coarse count* done ovr ready}]
set_output_delay {*}$outside -max 0.5 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs
