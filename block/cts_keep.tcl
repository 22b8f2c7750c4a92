# the clock buffers join the supplies before they are marked, as the netlist's instances did
global_connect
set_dont_touch [get_cells *]
