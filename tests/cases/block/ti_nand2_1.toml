cell = "ti_nand2_1"
description = "two-input NAND, a cell for which the test block has no place"
circuit = "static CMOS"
release = 1

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!(A & B)"

[layout]
generator = "lclayout"
column = "narrow"
placer = "meta"
