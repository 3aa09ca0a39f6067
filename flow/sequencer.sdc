current_design sequencer

set period 62.5
create_clock -name clk -period $period [get_ports clk]

# port budgets, a fifth of the period
set inputs [get_ports {rst_n window test code[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# each control drives a level shifter input and its wire into the analog block
set_load 0.02 [all_outputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
