cell = "ti_case_dfqd"
description = "rising-edge flip-flop whose data input passes four inverters before the master latch, so that its hold is negative"
circuit = "static CMOS, clocked-inverter master-slave flip-flop behind a delay of four inverters on the data input"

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
