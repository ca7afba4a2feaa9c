* ============================================================================
* tiskew_a21oil_1.spice   LO-skew AND-NOR, drive 1
* ============================================================================
.subckt tiskew_a21oil_1 Y A1 A2 B1 VDD VSS
* skew 4
* The fast pull-down keeps the three 0.74 um NMOS of sg13g2_a21oi_1, with A1
* next to the output in the A1-A2 stack. The slow pull-up is the B1 PMOS next
* to the output in series with the A1 and A2 PMOS in parallel, each 0.38 um,
* every device at L = 0.13 um. Schematic drive at tt, 1.2 V and 25 C is
* 153.6 uA through the NMOS stack and 38.0 uA through B1 and one A PMOS,
* a skew of 4.04.
XN0 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 p1 A1 VDD VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 ad=1.292e-13 as=1.292e-13 pd=1.44e-06 ps=1.44e-06 m=1
XP1 p1 A2 VDD VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 ad=1.292e-13 as=1.292e-13 pd=1.44e-06 ps=1.44e-06 m=1
XP2 Y B1 p1 VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 ad=1.292e-13 as=1.292e-13 pd=1.44e-06 ps=1.44e-06 m=1
.ends
