# Self-test sequencer constraints

# Mean clock arrival
source /opt/signoff/sdc.tcl

# Clock at 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# Port budgets of 20% of the period
# The delays count from the mean clock arrival at the registers once the tree
# is built, and from the ideal clock before it.
set outside [at_mean_arrival clk]
set io_delay [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_delay $outputs
set_output_delay {*}$outside -min 0.0 $outputs
