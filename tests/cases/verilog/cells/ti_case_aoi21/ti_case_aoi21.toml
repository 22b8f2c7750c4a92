cell = "ti_case_aoi21"

[pins]
A1 = "input"
A2 = "input"
B1 = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!((A1&A2)|B1)"

[layout]
generator = "klayout.db"
