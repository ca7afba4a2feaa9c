* ============================================================================
* nor2l_stack_unequal.spice   tiskew_nor2l_1 with unequal stacked PMOS
* ============================================================================
.subckt nor2l_stack_unequal Y A B VDD VSS
* skew 4
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 p1 A VDD VDD sg13_lv_pmos w=0.73u l=0.13u ng=1 m=1
XP1 Y B p1 VDD sg13_lv_pmos w=0.51u l=0.13u ng=1 m=1
.ends
