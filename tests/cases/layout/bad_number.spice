* width that is not a number
.subckt bad_number Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=wide l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ends
