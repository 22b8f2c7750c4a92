cell = "ti_case_dfrq"
description = "rising-edge flip-flop with an active-low reset and two outputs, characterised with its reset held off"
circuit = "static CMOS, clocked-inverter master-slave flip-flop, NAND2 in the slave's loop"

# pins in the order of the .subckt line
[pins]
D = "input"
CLK = "input"
RESET_B = "input"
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

[held]
RESET_B = 1.0

[layout]
generator = "klayout.db"
