* nand2: a two-input NAND written for the characteriser's tests in the form that signoff extract writes
.subckt nand2 A B Y VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.6u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X3 Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Cw0 Y VSS 2e-16
Cw1 n1 VSS 1e-16
.ends nand2
