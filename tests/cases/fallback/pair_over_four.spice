* ============================================================================
* pair_over_four.spice   two PMOS fingers over four NMOS fingers
* ============================================================================
.subckt pair_over_four Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
.ends
