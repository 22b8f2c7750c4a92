cell = "sg13g2_inv_1"

# pins in the order of the kit's .SUBCKT line
[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

[function]
Y = "!A"

[layout]
generator = "klayout.db"
