cell = "ti_case_dff"

[pins]
D = "input"
CLK = "input"
Q = "output"
QN = "output"
VDD = "power"
VSS = "ground"

[function]
Q = "IQ"
QN = "IQN"

[state]
kind = "flip_flop"
clock = "CLK"
data = "D"

[layout]
generator = "klayout.db"
