* ============================================================================
* tiskew_invh_1.spice   HI-skew inverter, drive 1
* ============================================================================
.subckt tiskew_invh_1 Y A VDD VSS
* skew 0.25
* The fast pull-up keeps the one 1.12 um PMOS of sg13g2_inv_1, and the slow
* pull-down is a stack of two 0.30 um NMOS, every device at L = 0.13 um.
* Schematic drive at tt, 1.2 V and 25 C is 61.0 uA through the stack and
* 236.7 uA pull-up, a skew of 0.2575.
XN0 Y  A n1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
