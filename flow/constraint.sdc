# ----------------------------------------------------------------------------
# constraint.sdc   controller timing at 16 MHz
# ----------------------------------------------------------------------------
current_design sar_ctrl

set period 62.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# Ports
# The latch decides within 15 ns of the strobe, which is the clock's rising
# edge, and its decision is taken on the falling edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay  -clock clk -max 15.0 [get_ports {q qb}]
set_input_delay  -clock clk -min 0.0  [get_ports {q qb}]
set_input_delay  -clock clk -max 5.0  [get_ports rst_n]
set_input_delay  -clock clk -min 0.0  [get_ports rst_n]

set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
