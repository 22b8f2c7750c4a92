cell = "sg13g2_dlhq_1"

# pins in the order of the kit's .SUBCKT line
[pins]
Q = "output"
D = "input"
GATE = "input"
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
