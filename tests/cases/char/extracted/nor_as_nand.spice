* nor_as_nand: a NOR2 whose datasheet states a NAND, written for the characteriser's tests
.subckt nor_as_nand A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 n1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X3 Y B n1 VDD sg13_lv_pmos w=0.9u l=0.13u
.ends nor_as_nand
