* ti_tap: NWell tie to VDD and substrate tie to VSS, no transistor
.subckt ti_tap VDD VSS
.ends ti_tap
