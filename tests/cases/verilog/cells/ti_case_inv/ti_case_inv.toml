cell = "ti_case_inv"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!A"

[layout]
generator = "klayout.db"
