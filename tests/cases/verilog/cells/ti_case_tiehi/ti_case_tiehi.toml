cell = "ti_case_tiehi"
kind = "tiehi"

[pins]
HI = "output"
VDD = "power"
VSS = "ground"

[function]
HI = "1"

[layout]
generator = "klayout.db"
