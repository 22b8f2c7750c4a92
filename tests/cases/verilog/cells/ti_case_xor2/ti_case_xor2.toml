cell = "ti_case_xor2"

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "A^B"

[layout]
generator = "klayout.db"
