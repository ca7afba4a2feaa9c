* ============================================================================
* stack_single.spice   two-high NMOS stack under one PMOS
* ============================================================================
.subckt stack_single Y A VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
