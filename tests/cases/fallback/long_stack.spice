* ============================================================================
* long_stack.spice   NMOS stack at L = 0.15 um under PMOS at 0.13 um
* ============================================================================
.subckt long_stack Y A VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.30u l=0.15u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.15u ng=1 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XP1 Y  A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ends
