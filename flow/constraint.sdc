# Decoder constraints

set period 100.0
set inputs [delete_from_list [all_inputs] [get_ports clk]]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drive code and rst_n from a microcontroller register on the same clock edge. Its clock-to-output and
# wiring take 1 ns at least and a fifth of the period at most.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 1.0 $inputs

# Load the outputs with a switch driver's input gate and its wire. The driver's latch opens at the falling
# edge, so the code must be settled half a period after the rising edge, and it closes at the rising edge.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
