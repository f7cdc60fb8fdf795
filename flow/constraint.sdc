current_design chm_sar

set clock_period 50.0
set input_max    10.0
set output_max   10.0

# CLOCK
create_clock -name clk -period $clock_period [get_ports {in[0]}]
set_clock_uncertainty 0.2 [get_clocks clk]

# DRIVERS AND LOADS
# The comparator is read through a kit inverter, and every output drives a kit buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {in[0] in[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {in[2]}]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# A minimum delay of zero is the hardest case for hold on rst_n and cmp.
set_input_delay -clock clk -max $input_max [get_ports {in[1] in[2]}]
set_input_delay -clock clk -min 0.0 [get_ports {in[1] in[2]}]
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
