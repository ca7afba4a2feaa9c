* ============================================================================
* tiskew_invh_4.spice   HI-skew inverter, drive 4
* ============================================================================
.subckt tiskew_invh_4 Y A VDD VSS
* skew 0.25
* The fast pull-up keeps the four 1.12 um PMOS fingers of sg13g2_inv_4, and
* the slow pull-down is one 0.61 um NMOS finger in place of the kit's four of
* 0.74 um, every device at L = 0.13 um. Schematic drive at tt, 1.2 V and 25 C
* is 236.0 uA pull-down and 946.9 uA pull-up, a skew of 0.2492.
XN0 Y A VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 ad=2.074e-13 as=2.074e-13 pd=1.9e-06 ps=1.9e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
