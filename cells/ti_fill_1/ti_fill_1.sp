* ti_fill_1: filler of one site, rails and wells only
.subckt ti_fill_1 VDD VSS
.ends ti_fill_1
