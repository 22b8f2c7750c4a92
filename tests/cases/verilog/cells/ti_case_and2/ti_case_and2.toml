cell = "ti_case_and2"

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "A&B"

[layout]
generator = "klayout.db"
