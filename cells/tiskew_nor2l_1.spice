* ============================================================================
* tiskew_nor2l_1.spice   LO-skew two-input NOR, drive 1
* ============================================================================
.subckt tiskew_nor2l_1 Y A B VDD VSS
* skew 4
* Each fast pull-down NMOS keeps the 0.74 um of sg13g2_nor2_1, and the slow
* pull-up is a stack of two 0.73 um PMOS with B next to the output, every
* device at L = 0.13 um. Schematic drive at tt, 1.2 V and 25 C is 290.0 uA
* through one NMOS and 72.2 uA through the stack, a skew of 4.02.
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 p1 A VDD VDD sg13_lv_pmos w=0.73u l=0.13u ng=1 ad=2.482e-13 as=2.482e-13 pd=2.14e-06 ps=2.14e-06 m=1
XP1 Y B p1 VDD sg13_lv_pmos w=0.73u l=0.13u ng=1 ad=2.482e-13 as=2.482e-13 pd=2.14e-06 ps=2.14e-06 m=1
.ends
