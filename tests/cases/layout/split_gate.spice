* input A on both ends of a three-gate NMOS stack, so its gates are never adjacent
.subckt split_gate Y A B VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN1 n2 B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XN2 Y A n2 VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XP2 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ends
