# TUNE register: the platform's 20 MHz clock
current_design unaband_tune

set clk_period 50.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# Before the tree this is -clock clk. Once ::clock_tree_built is set, the delays count from the
# register nearest the mean clock arrival, at every corner.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {$clk_period * $io_fraction}] [all_inputs -no_clocks]
set_output_delay {*}$outside [expr {$clk_period * $io_fraction}] [all_outputs]
