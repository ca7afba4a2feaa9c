* NMOS stack A-B-C and PMOS stack B-A-C, which share no gate order
.subckt no_common_order Y A B C VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN1 n2 B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XN2 Y C n2 VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 p1 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XP1 p2 A p1 VDD sg13_lv_pmos w=0.80u l=0.13u
XP2 Y C p2 VDD sg13_lv_pmos w=0.80u l=0.13u
.ends
