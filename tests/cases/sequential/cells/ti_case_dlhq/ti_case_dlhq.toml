cell = "ti_case_dlhq"
description = "high-enabled latch, clocked inverters with a local clock inverter"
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
