* ============================================================================
* invh_wide.spice   first HI-skew inverter, two 1.11 um PMOS
* ============================================================================
.subckt case_invh Y A VDD VSS
* skew 0.25
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
.ends
