* ============================================================================
* nand2h_wide_b.spice   PMOS of B wider than the kit's
* ============================================================================
.subckt case_nand2h Y A B VDD VSS
* skew 0.25
XN0 Y  A n1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
.ends
