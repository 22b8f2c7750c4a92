cell = "ti_case_dfqn"
description = "a flip-flop written with Q = IQ; its netlist's Q follows IQN"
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
