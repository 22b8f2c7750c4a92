* ti_tap: current between the rails of a cell with no logic
x1 VDD VSS ti_tap
vdd VDD 0 {vdd}
vss VSS 0 0
.control
op
let leak_pa = -i(vdd) * 1e12
print leak_pa
.endc
.end
