# the test block's one clock; the period leaves the chains' stages slack at the slow corner
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports d]
set_output_delay 0.2 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
