* ============================================================================
* nmos_only_gate.spice   stack under one PMOS, B gating the NMOS only
* ============================================================================
.subckt nmos_only_gate Y A B VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends
