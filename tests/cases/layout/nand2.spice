* two-input NAND at the kit's sizes, devices in netlist order
.subckt nand2 Y A B VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
