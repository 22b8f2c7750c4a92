cell = "dual"
description = "an inverter and a buffer on one input, a test input of the characteriser"
release = 0

[pins]
A = "input"
Y = "output"
Z = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!A"
Z = "A"

[layout]
generator = "klayout.db"
