* ti_case_dfqn, a flip-flop whose output Q follows IQN, ti_case_dfq with an inverter after its output, written for the characteriser's test of a datasheet that does not match its netlist
.subckt ti_case_dfqn D CLK Q VDD VSS
X0 cn CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 cn CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X2 p1 D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X3 m CLK p1 VDD sg13_lv_pmos w=0.45u l=0.13u
X4 m cn n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X5 n1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 mx m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X7 mx m VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 p2 mx VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X9 m cn p2 VDD sg13_lv_pmos w=0.45u l=0.13u
X10 m CLK n2 VSS sg13_lv_nmos w=0.3u l=0.13u
X11 n2 mx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X12 p3 m VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X13 s cn p3 VDD sg13_lv_pmos w=0.45u l=0.13u
X14 s CLK n3 VSS sg13_lv_nmos w=0.3u l=0.13u
X15 n3 m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X16 sx s VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X17 sx s VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X18 p4 sx VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X19 s CLK p4 VDD sg13_lv_pmos w=0.45u l=0.13u
X20 s cn n4 VSS sg13_lv_nmos w=0.3u l=0.13u
X21 n4 sx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X22 qi sx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X23 qi sx VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X24 Q qi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X25 Q qi VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Cw0 CLK VSS 2.4e-16
Cw1 cn VSS 2.6e-16
Cw2 D VSS 1.2e-16
Cw3 m VSS 1.6e-16
Cw4 mx VSS 1.1e-16
Cw5 s VSS 1.5e-16
Cw6 sx VSS 1.3e-16
Cw7 qi VSS 1.4e-16
Cw8 VDD VSS 1.6e-16
Cw9 Q VSS 1.2e-16
.ends ti_case_dfqn
