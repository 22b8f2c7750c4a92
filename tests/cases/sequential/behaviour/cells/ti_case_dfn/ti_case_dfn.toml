cell = "ti_case_dfn"
description = "a flip-flop written as storing on the rising edge of CLK; its netlist stores on the falling edge"
circuit = "static CMOS, clocked-inverter master-slave flip-flop"

# pins in the order of the .subckt line
[pins]
D = "input"
CLK = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[function]
Q = "IQ"

[state]
kind = "flip_flop"
clock = "CLK"
data = "D"

[layout]
generator = "klayout.db"
