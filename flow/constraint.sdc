# gain_code constraints, read by the flow and by flow/final_timing.tcl

current_design gain_code

# 100 ns: the control logic writes the code at 10 MHz at most, and a gain step settles in tens of microseconds anyway
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# ports
# rst_n is released by the control logic's own reset synchroniser on clk, so
# its release is timed (recovery and removal) like the data inputs.
set inputs [list [get_ports load] [get_ports code_in*] [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# the DAC's bit inverters and decode gates, with their wire
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
