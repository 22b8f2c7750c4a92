cell = "ti_case_dlhq"
description = "a latch written as a flip-flop; its netlist is a latch transparent while GATE is high"
circuit = "static CMOS, clocked-inverter latch"

# pins in the order of the .subckt line
[pins]
D = "input"
GATE = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[function]
Q = "IQ"

[state]
kind = "flip_flop"
clock = "GATE"
data = "D"

[layout]
generator = "klayout.db"
