cell = "ti_case_dllq"
description = "a latch written as transparent while GATE is high; its netlist is transparent while GATE is low"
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
kind = "latch"
clock = "GATE"
data = "D"

[layout]
generator = "klayout.db"
