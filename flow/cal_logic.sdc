current_design cal_logic

# CLOCK
set period 30517.6
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# en and eeg are asynchronous and meet only the reset and the synchronizer,
# but they take the same budget as cmp so that no input is left untimed.
set inputs [get_ports {en eeg cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en eeg cmp}]
set_load 0.02 $outputs

# PORT DELAYS
# Budgets count from the mean clock arrival at the registers once the tree
# is built (::clock_tree_built), and from the clock source before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_budget [expr {0.2 * $period}]
set_input_delay {*}$outside -max $io_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs
