* dual: an inverter Y and a buffer Z on one input, a two-output cell written for the characteriser's tests
.subckt dual A Y Z VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.6u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos w=0.9u l=0.13u
X2 VSS Y Z VSS sg13_lv_nmos w=0.6u l=0.13u
X3 VDD Y Z VDD sg13_lv_pmos w=0.9u l=0.13u
.ends dual
