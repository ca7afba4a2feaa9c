* ============================================================================
* tiskew_invl_1.spice   LO-skew inverter, drive 1
* ============================================================================
.subckt tiskew_invl_1 Y A VDD VSS
* skew 4
* The fast pull-down keeps the 0.74 um NMOS of sg13g2_inv_1 and the slow
* pull-up is one 0.34 um PMOS, every device at L = 0.13 um. Schematic drive
* at tt, 1.2 V and 25 C is 290.0 uA pull-down and 72.6 uA pull-up, a skew
* of 3.997.
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=1.156e-13 as=1.156e-13 pd=1.36e-06 ps=1.36e-06 m=1
.ends
