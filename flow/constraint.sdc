current_design sar

set period 100000.0
create_clock -name calclk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks calclk]
set_clock_uncertainty -hold 0.05 [get_clocks calclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# cmp is launched by the falling edge, because the comparator's latch evaluates on it
set_input_delay -clock calclk -clock_fall -max 1000.0 [get_ports cmp]
set_input_delay -clock calclk -clock_fall -min 0.0 [get_ports cmp]

set_input_delay -clock calclk -max 10.0 [get_ports rst_n]
set_input_delay -clock calclk -min 0.5 [get_ports rst_n]

set_output_delay -clock calclk -max 10.0 [all_outputs]
set_output_delay -clock calclk -min 0.0 [all_outputs]
