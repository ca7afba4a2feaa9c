* ============================================================================
* tiskew_invl_4.spice   LO-skew inverter, drive 4
* ============================================================================
.subckt tiskew_invl_4 Y A VDD VSS
* skew 4
* The fast pull-down keeps the four 0.74 um NMOS fingers of sg13g2_inv_4, and
* the slow pull-up is two PMOS fingers of 0.68 um in place of the kit's four
* of 1.12 um, every device at L = 0.13 um. Schematic drive at tt, 1.2 V and
* 25 C is 1159.9 uA pull-down and 288.8 uA pull-up, a skew of 4.017.
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 ad=2.312e-13 as=2.312e-13 pd=2.04e-06 ps=2.04e-06 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 ad=2.312e-13 as=2.312e-13 pd=2.04e-06 ps=2.04e-06 m=1
.ends
