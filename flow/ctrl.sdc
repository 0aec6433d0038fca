# =============================================================================
# ctrl.sdc                             timing constraints of ctrl
# =============================================================================

source /opt/signoff/sdc.tcl

set clk_period 2.5

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
# count clock, 400 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# The comparator events clock arm_flop and early_flop through the order
# pair, and start_flop and stop_flop through the kept and gates and delay
# gates. They are timed as clocks no faster than clk.
create_clock -name start_evt -period $clk_period [get_ports start_evt]
create_clock -name stop_evt  -period $clk_period [get_ports stop_evt]

# comparator clock through eod_clock_gate
create_generated_clock -name eod_clk -source [get_ports clk] -divide_by 1 \
  [get_ports eod_clk]

# post_cts.tcl reads this file again once the tree is built, and the port
# budgets below then count from the mean clock arrival at the registers.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# The events are asynchronous to clk. start_meta and stop_meta synchronise
# them, and listen releases the event flops long before an event can come.
# The two events are still timed against each other.
set_clock_groups -asynchronous -group [get_clocks {clk eod_clk}] \
  -group [get_clocks {start_evt stop_evt}]

# The order pair arbitrates between the events. Its cross-coupled inputs and
# the inputs from the level latches are not timed, so each grant flop is
# clocked by its own event alone.
set_disable_timing -from B -to Y [get_cells {start_block stop_block}]
set_disable_timing -from C -to Y [get_cells {start_block stop_block}]

# A stop that follows the start by the start request's buffer must find
# stop_flop armed. The stop chain starts with an and gate, no faster than
# that buffer, so armed is set up at stop_flop against the same event edge,
# delayed by the stop chain.
set_multicycle_path 0 -setup -from [get_clocks start_evt] -to [get_clocks stop_evt]
# The order of the two events is the data that stop_flop samples, so armed
# has no hold edge to meet at stop_flop.
set_false_path -hold -from [get_clocks start_evt] -to [get_clocks stop_evt]

# An early stop masks stop_flop at its own edge, so early is set up against
# the same stop edge and has no hold edge to meet.
set_multicycle_path 0 -setup -from [get_cells early_flop] -to [get_cells stop_flop]
set_false_path -hold -from [get_cells early_flop] -to [get_cells stop_flop]

# early_flop samples armed only when a stop wins the pair, which the pair
# orders after any start that it granted. start_seen only asserts the reset
# of early_flop, and listen releases it long before a stop can come.
set_false_path -from [get_cells arm_flop] -to [get_cells early_flop]
set_false_path -from [get_cells start_flop] -to [get_cells early_flop]

# -----------------------------------------------------------------------------
# Derates and uncertainty
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# host inputs
set host_inputs [get_ports {rst_n mode1 mode0 range fall1 fall2 swap}]
set_input_delay {*}$outside -max 0.5 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs

# cmp_eod decides 0.7 ns before the next rising edge at the slowest (the
# late-decision case of the logic bench) and 0.3 ns after eod_clk at the
# fastest.
set_input_delay {*}$outside -max 1.8 [get_ports eod]
set_input_delay {*}$outside -min 0.3 [get_ports eod]

# core and host outputs
set data_outputs [get_ports {sel* chg dis rst eod_clr coarse count* done ovr ready}]
set_output_delay {*}$outside -max 0.5 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs
