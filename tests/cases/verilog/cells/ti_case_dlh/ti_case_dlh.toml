cell = "ti_case_dlh"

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
