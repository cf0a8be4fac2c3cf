current_design calibration

set clk_period 31250
set port_share 0.2

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# INPUTS
# The tone changes on the falling clk edge, and the comparator resolves
# behind the strobe that the tone edge raises, so both count from that edge.
set port_delay [expr {$clk_period * $port_share}]
set_input_delay -clock clk -max $port_delay [get_ports {rst_n start}]
set_input_delay -clock clk -min 0 [get_ports {rst_n start}]
set_input_delay -clock clk -clock_fall -max $port_delay [get_ports {tone cmp}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {tone cmp}]

# OUTPUTS
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
