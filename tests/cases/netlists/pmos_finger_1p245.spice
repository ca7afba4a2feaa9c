* ============================================================================
* pmos_finger_1p245.spice   two PMOS fingers, each 5 nm over the usable band
* ============================================================================
.subckt case_inv Y A VDD VSS
* skew 4
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=2.49u l=0.13u ng=2 m=1
.ends
