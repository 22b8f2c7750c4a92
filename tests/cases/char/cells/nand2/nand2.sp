* nand2: the schematic of the two-input NAND of the characteriser's tests
.subckt nand2 A B Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
.ends nand2
