# Timing-driven placement and the repairs remove or resize instantiated buffers, and the
# block must keep every row cell as the netlist places it. global_connect skips an instance
# marked dont_touch, so the supplies are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
