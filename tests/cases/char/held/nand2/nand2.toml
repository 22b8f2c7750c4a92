cell = "nand2"
description = "two-input NAND, a test input of the characteriser"
release = 0

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!(A&B)"

[held]
B = 1

[layout]
generator = "klayout.db"
