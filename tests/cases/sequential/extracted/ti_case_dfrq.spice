* ti_case_dfrq, the flip-flop ti_case_dfq with an active-low reset of its slave and a second output QN, written for
* the characteriser's tests of a pin held at a level
.subckt ti_case_dfrq D CLK RESET_B Q QN VDD VSS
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
X16 sx s n5 VSS sg13_lv_nmos w=0.3u l=0.13u
X17 sx s VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X24 n5 RESET_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X25 sx RESET_B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X26 QN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X27 QN Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X18 p4 sx VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X19 s CLK p4 VDD sg13_lv_pmos w=0.45u l=0.13u
X20 s cn n4 VSS sg13_lv_nmos w=0.3u l=0.13u
X21 n4 sx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X22 Q sx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X23 Q sx VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Cw0 CLK VSS 2.4e-16
Cw1 cn VSS 2.6e-16
Cw2 D VSS 1.2e-16
Cw3 m VSS 1.6e-16
Cw4 mx VSS 1.1e-16
Cw5 s VSS 1.5e-16
Cw6 sx VSS 1.3e-16
Cw7 Q VSS 1.4e-16
Cw8 VDD VSS 1.6e-16
Cw9 RESET_B VSS 0.8e-16
Cw10 QN VSS 1.2e-16
.ends ti_case_dfrq
