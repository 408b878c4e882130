current_design sar

set period 100000.0
create_clock -name calclk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks calclk]
set_clock_uncertainty -hold 0.05 [get_clocks calclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk comes from the comparator's schmitt buffer, rst_n from the reset buffer's
set_input_transition 0.5 [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports cmp]
set_load 0.01 [all_outputs]

# the comparator decides after its evaluating edge, which leads the sar's edge by 0.5 to
# 1 us: cmp settles at least 250 ns before the edge (the comparator row) and changes
# no earlier than 1 us before the next one
set_input_delay -clock calclk -max [expr {$period - 250.0}] [get_ports cmp]
set_input_delay -clock calclk -min [expr {$period - 1000.0}] [get_ports cmp]

# rst_n is asynchronous and reaches only the synchronizer's reset pins
set_false_path -from [get_ports rst_n]

set_output_delay -clock calclk -max 10.0 [all_outputs]
set_output_delay -clock calclk -min 0.0 [all_outputs]
