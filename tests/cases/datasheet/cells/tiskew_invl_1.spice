* ============================================================================
* tiskew_invl_1.spice   case LO-skew inverter of the datasheet tests
* ============================================================================
.subckt tiskew_invl_1 Y A VDD VSS
* skew 4
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends
