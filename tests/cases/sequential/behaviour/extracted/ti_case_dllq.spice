* ti_case_dllq, a latch that is transparent while GATE is low, ti_case_dlhq behind an inverter on GATE, written for the characteriser's test of a datasheet that does not match its netlist
.subckt ti_case_dllq D GATE Q VDD VSS
X0 gn g VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 gn g VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X2 p1 D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X3 m gn p1 VDD sg13_lv_pmos w=0.45u l=0.13u
X4 m g n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X5 n1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 x m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X7 x m VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 p2 x VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X9 m g p2 VDD sg13_lv_pmos w=0.45u l=0.13u
X10 m gn n2 VSS sg13_lv_nmos w=0.3u l=0.13u
X11 n2 x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X12 Q m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X13 Q m VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X14 g GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X15 g GATE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Cw0 g VSS 2.1e-16
Cw1 gn VSS 1.8e-16
Cw2 D VSS 1.2e-16
Cw3 m VSS 1.5e-16
Cw4 x VSS 1.1e-16
Cw5 Q VSS 1.4e-16
Cw6 VDD VSS 1.2e-16
Cw7 GATE VSS 1.2e-16
.ends ti_case_dllq
