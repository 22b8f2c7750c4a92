cell = "ti_case_tielo"
kind = "tielo"

[pins]
LO = "output"
VDD = "power"
VSS = "ground"

[function]
LO = "0"

[layout]
generator = "klayout.db"
