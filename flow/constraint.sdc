current_design pocband_cal

# 8 MHz
create_clock -name clk -period 125.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay 25.0 -clock clk $inputs
set_output_delay 25.0 -clock clk [all_outputs]
