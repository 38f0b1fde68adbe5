current_design cavsd2_cal

# CLOCK
create_clock -name clk -period 244.140625 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay -clock clk -max 48.8 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n}]

# The latch moves dout 1 ns after the rising edge, and the comparator may take up to 20 ns.
set_input_delay -clock clk -max 20.0 [get_ports dout]
set_input_delay -clock clk -min 1.0 [get_ports dout]

# OUTPUTS
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 48.8 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
