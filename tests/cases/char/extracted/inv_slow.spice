* inv_slow: the two devices of ti_inv_1 behind a 15k resistor on Y, a slow output written for the characteriser's tests
.subckt inv_slow A Y VDD VSS
X0 VSS A n1 VSS sg13_lv_nmos ad=0.267p pd=2.09u as=0.267p ps=2.09u w=0.6u l=0.13u pre_layout=0
X1 VDD A n1 VDD sg13_lv_pmos ad=0.4005p pd=2.69u as=0.4005p ps=2.69u w=0.9u l=0.13u pre_layout=0
R0 n1 Y 15k
.ends inv_slow
