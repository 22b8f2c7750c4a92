cell = "ti_case_dfq"
description = "rising-edge flip-flop, master and slave clocked-inverter latches with one local clock inverter"
circuit = "static CMOS, clocked-inverter master-slave flip-flop"

# pins in the order of the .subckt line
[pins]
D = "input"
CLK = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[function]
Q = "IQ"

[state]
kind = "flip_flop"
clock = "CLK"
data = "D"

[layout]
generator = "klayout.db"
