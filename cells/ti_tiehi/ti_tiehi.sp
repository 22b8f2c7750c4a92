* ti_tiehi: constant high, a PMOS whose gate is held low by a diode-connected NMOS (Wn 0.30 µm, Wp 0.45 µm)
.subckt ti_tiehi HI VDD VSS
XMN g g VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP HI g VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
.ends ti_tiehi
