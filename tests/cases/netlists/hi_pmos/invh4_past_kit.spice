* ============================================================================
* invh4_past_kit.spice   four PMOS, one a grid step wider
* ============================================================================
.subckt case_invh Y A VDD VSS
* skew 0.25
XN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 Y A VDD VDD sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
.ends
