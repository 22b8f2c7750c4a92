# the test block's one clock, at the typical corner, the one Liberty that the flow reads
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports d]
set_output_delay 0.2 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
