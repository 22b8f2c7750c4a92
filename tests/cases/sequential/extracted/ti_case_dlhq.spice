* ti_case_dlhq, a high-enabled clocked-inverter latch written for the characteriser's tests
.subckt ti_case_dlhq D GATE Q VDD VSS
X0 gn GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 gn GATE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X2 p1 D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X3 m gn p1 VDD sg13_lv_pmos w=0.45u l=0.13u
X4 m GATE n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X5 n1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 x m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X7 x m VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 p2 x VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X9 m GATE p2 VDD sg13_lv_pmos w=0.45u l=0.13u
X10 m gn n2 VSS sg13_lv_nmos w=0.3u l=0.13u
X11 n2 x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X12 Q m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X13 Q m VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Cw0 GATE VSS 2.1e-16
Cw1 gn VSS 1.8e-16
Cw2 D VSS 1.2e-16
Cw3 m VSS 1.5e-16
Cw4 x VSS 1.1e-16
Cw5 Q VSS 1.4e-16
Cw6 VDD VSS 1.2e-16
.ends ti_case_dlhq
