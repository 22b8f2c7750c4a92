* ti_buf_1: buffer, two static CMOS inverters (one unit, then two units)
.subckt ti_buf_1 A Y VDD VSS
XMN1 N1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP1 N1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMN2 Y N1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP2 Y N1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends ti_buf_1
