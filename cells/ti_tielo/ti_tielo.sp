* ti_tielo: constant low, an NMOS whose gate is held high by a diode-connected PMOS (Wn 0.30 µm, Wp 0.45 µm)
.subckt ti_tielo LO VDD VSS
XMN LO g VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP g g VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
.ends ti_tielo
