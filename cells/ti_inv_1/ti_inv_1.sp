* ti_inv_1: inverter, static CMOS, two unit devices (Wn 0.60 µm, Wp 0.90 µm)
.subckt ti_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends ti_inv_1
