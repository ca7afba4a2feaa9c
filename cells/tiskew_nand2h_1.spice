* ============================================================================
* tiskew_nand2h_1.spice   HI-skew two-input NAND, drive 1
* ============================================================================
.subckt tiskew_nand2h_1 Y A B VDD VSS
* skew 0.25
* Each fast pull-up PMOS is 1.16 um, a little wider than the 1.12 um of
* sg13g2_nand2_1, and the slow pull-down is a stack of two 0.30 um NMOS with
* A next to the output, every device at L = 0.13 um. Schematic drive at tt,
* 1.2 V and 25 C is 61.0 uA through the stack and 245.0 uA through one PMOS,
* a skew of 0.2487.
XN0 Y A n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=3.944e-13 as=3.944e-13 pd=3.0e-06 ps=3.0e-06 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=3.944e-13 as=3.944e-13 pd=3.0e-06 ps=3.0e-06 m=1
.ends
