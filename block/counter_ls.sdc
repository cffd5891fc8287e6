# 100 MHz, the rate the level shifter is specified at (issue 2).
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports rst_n]
set_output_delay 1.0 -clock clk [get_ports q_hv*]
