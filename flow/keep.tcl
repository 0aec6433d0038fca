# =============================================================================
# keep.tcl                             dont-touch on the kept event cells
# =============================================================================

set block [ord::get_db_block]

# kept cells of rtl/ctrl.sv
foreach name {
  start_level stop_level start_lean start_block stop_block start_grant stop_grant
  arm_flop early_flop stop_allow start_gate stop_gate
  start_delay0 start_delay1 stop_delay0 stop_delay1
  start_flop stop_flop stop_invert window_gate eod_clock_gate
} {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "kept cell $name is not in the synthesised netlist"
  }
  puts "kept $name [[$inst getMaster] getName]"
}

# listen has more loads than the fanout limit, six of them kept. The
# resizer stops (RSZ-3006) when it buffers a net towards a dont-touch pin, so
# those loads get their own buffered copy of listen before the cells are
# marked.
insert_buffer -buffer_cell sg13g2_buf_1 -net listen \
  -load_pins [get_pins {arm_flop/RESET_B start_flop/RESET_B stop_flop/RESET_B window_gate/B
                        start_level/GATE_N stop_level/GATE_N}] \
  -buffer_name listen_event_buffer -net_name listen_event
set copy [[$block findITerm arm_flop/RESET_B] getNet]
if { [$copy getName] == "listen" } {
  error "listen was not split ahead of the kept cells"
}
$copy setDoNotTouch 1

# Global connect skips dont-touch cells, so their supplies are connected
# here first, as the platform's grid connects them.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The clock gate stays unmarked, because the tree builder rewires its clock
# pin. The kit has it in one size only.
set_dont_touch [get_cells {
  start_level stop_level start_lean start_block stop_block start_grant stop_grant
  arm_flop early_flop stop_allow start_gate stop_gate
  start_delay0 start_delay1 stop_delay0 stop_delay1
  start_flop stop_flop stop_invert window_gate
}]
