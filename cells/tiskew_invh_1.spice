* ============================================================================
* tiskew_invh_1.spice   HI-skew inverter, drive 1
* ============================================================================
.subckt tiskew_invh_1 Y A VDD VSS
* skew 0.25
* The fast pull-up is two PMOS fingers of 1.11 um against one 0.30 um NMOS,
* every device at L = 0.13 um. Schematic drive at tt, 1.2 V and 25 C is
* 117.1 uA pull-down and 469.3 uA pull-up, a skew of 0.2496.
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=3.774e-13 as=3.774e-13 pd=2.9e-06 ps=2.9e-06 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=3.774e-13 as=3.774e-13 pd=2.9e-06 ps=2.9e-06 m=1
.ends
