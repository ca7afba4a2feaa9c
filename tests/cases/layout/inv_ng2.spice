* inverter whose PMOS is one device line with two fingers
.subckt inv_ng2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=2.22u l=0.13u ng=2 m=1
.ends
