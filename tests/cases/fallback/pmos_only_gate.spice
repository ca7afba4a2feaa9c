* ============================================================================
* pmos_only_gate.spice   stack over one NMOS, B gating the PMOS only
* ============================================================================
.subckt pmos_only_gate Y A B VDD VSS
XN0 Y  A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP0 Y  A p1  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP1 p1 B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends
