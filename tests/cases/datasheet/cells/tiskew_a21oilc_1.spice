* ============================================================================
* tiskew_a21oilc_1.spice   case LO-skew AND-NOR with a collapsed pull-up
* ============================================================================
.subckt tiskew_a21oilc_1 Y A1 A2 B1 VDD VSS
* skew 4
XN0 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 p1 A1 VDD VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 m=1
XP2 Y B1 p1 VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 m=1
.ends
