current_design natsym_wake

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# ideal until the tree exists, then propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays, a fifth of the period
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n enable bias_good}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# enable and bias_good have no fixed phase to clk. Their setup and recovery
# paths keep the delays above as a bound on the wiring, and their hold and
# removal checks are cut, because bias_good passes two synchronising flops and
# enable releases the flops while bias_good is still low, with every D input
# equal to its reset value.
set_false_path -hold -from [get_ports {enable bias_good}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
