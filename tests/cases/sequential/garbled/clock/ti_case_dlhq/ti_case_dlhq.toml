cell = "ti_case_dlhq"
description = "ti_case_dlhq with a [state] clock that is its output pin"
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
clock = "Q"
data = "D"

[layout]
generator = "klayout.db"
