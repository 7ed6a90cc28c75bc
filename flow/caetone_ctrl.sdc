# ============================================================================
# caetone_ctrl.sdc    Clock, port budgets and derate of caetone_ctrl
# ============================================================================
current_design caetone_ctrl

set clock_period  50.0
set port_budget   10.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.5  [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------- ports
set_input_delay  $port_budget -clock clk [all_inputs -no_clocks]
set_output_delay $port_budget -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# osc comes from the comparator with no relation to clk, and the logic
# resynchronises it through two flops
set_false_path -from [get_ports osc]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
