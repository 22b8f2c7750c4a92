* ti_dfq_ppc_1: rising-edge flip-flop of two PowerPC 603 style latch stages
* (PPCFF), with an input inverter, an output inverter and one local clock
* inverter; every device is one unit (n = 1)
.subckt ti_dfq_ppc_1 D CLK Q VDD VSS
* local clock inverter
XMN0 CN CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP0 CN CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* input inverter
XMN1 DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP1 DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* master transmission gate, on while CLK is low
XMN2 M CN DN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP2 M CLK DN VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* master inverter
XMN3 MB M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 MB M VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* master clocked feedback inverter, on while CLK is high
XMN4 M CLK MN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN5 MN MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP4 M CN MP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMP5 MP MB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* slave transmission gate, on while CLK is high
XMN6 S CLK MB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP6 S CN MB VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* slave inverter
XMN7 SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP7 SB S VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* slave clocked feedback inverter, on while CLK is low
XMN8 S CN SN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN9 SN SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP8 S CLK SP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMP9 SP SB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* output inverter
XMN10 Q SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP10 Q SB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
.ends ti_dfq_ppc_1
