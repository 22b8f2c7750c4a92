cell = "nor_as_nand"
description = "a NOR2 netlist under a NAND2 function, a test input of the characteriser"
release = 0

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!(A&B)"

[layout]
generator = "klayout.db"
