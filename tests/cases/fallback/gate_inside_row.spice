* ============================================================================
* gate_inside_row.spice   NMOS-only gate C between A and B
* ============================================================================
.subckt gate_inside_row Y A B C VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN1 n1 C n2  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN2 n2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP0 Y  A p1  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP1 p1 B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends
