* two series gates in both rows, so that no slot between the gates is contacted
.subckt stack2 Y A B VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN1 Y B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XP1 Y B p1 VDD sg13_lv_pmos w=0.80u l=0.13u
.ends
