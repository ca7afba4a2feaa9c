* inverter with a wide NMOS and a narrow PMOS
.subckt inv_lo Y A VDD VSS
* skew 4
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
.ends
