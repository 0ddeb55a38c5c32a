# ============================================================================
# dont_touch.tcl  Keeps the lock detector's delay chains as drawn
# ============================================================================

# The stages are the u_stage instances of pulse_delay.sv. Their output nets
# are held too, so that no buffer lands inside a chain.
set chain_cells [get_cells -hierarchical *.u_stage]
if { [llength $chain_cells] == 0 } {
  error "no delay chain cells in the netlist"
}
set_dont_touch $chain_cells
foreach cell $chain_cells {
  set_dont_touch [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
}
puts "delay chain cells held: [llength $chain_cells]"
