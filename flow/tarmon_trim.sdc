current_design tarmon_trim

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets count from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set inputs [get_ports {rst_n trim_run code_in[*]}]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs

# the flag moves while the comparator evaluates, in the high half of the cycle
set_input_delay {*}$outside -max 50.0 [get_ports flag]
set_input_delay {*}$outside -min 2.0 [get_ports flag]

set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
