* ============================================================================
* nmos_finger_1p085.spice   NMOS finger past the old 1.08 um band
* ============================================================================
.subckt case_inv Y A VDD VSS
* skew 4
XN0 Y A VSS VSS sg13_lv_nmos w=1.085u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends
