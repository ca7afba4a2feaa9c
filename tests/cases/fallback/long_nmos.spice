* ============================================================================
* long_nmos.spice   NMOS at L = 0.60 um under a PMOS at 0.13 um
* ============================================================================
.subckt long_nmos Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.60u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
