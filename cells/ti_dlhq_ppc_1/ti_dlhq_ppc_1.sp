* ti_dlhq_ppc_1: high-enabled latch, PowerPC 603 style (PPCLA), with an input
* inverter, an output inverter and a local clock inverter; every device is one
* unit (n = 1)
.subckt ti_dlhq_ppc_1 D GATE Q VDD VSS
* local clock inverter
XMN0 GN GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP0 GN GATE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* input inverter
XMN1 DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP1 DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* transmission gate, on while GATE is high
XMN2 X GATE DN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP2 X GN DN VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* storage inverter, which drives only the feedback
XMN3 XB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 XB X VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* clocked feedback inverter, on while GATE is low
XMN4 X GN NF VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN5 NF XB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP4 X GATE PF VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMP5 PF XB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* output inverter from the storage node, which keeps the load on Q out of the loop
XMN6 Q X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP6 Q X VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
.ends ti_dlhq_ppc_1
