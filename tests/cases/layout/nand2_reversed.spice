* the two-input NAND of nand2.spice with its device lines in reverse order
.subckt nand2 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
