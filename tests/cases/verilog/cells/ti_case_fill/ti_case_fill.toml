cell = "ti_case_fill"
kind = "fill"

[pins]
VDD = "power"
VSS = "ground"

[layout]
generator = "klayout.db"
