* ============================================================================
* invh_multiplier.spice   one 0.60 um PMOS with m=2
* ============================================================================
.subckt case_invh Y A VDD VSS
* skew 0.25
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=2
.ends
