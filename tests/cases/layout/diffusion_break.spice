* two NMOS that share no diffusion net
.subckt diffusion_break Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XN1 n2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ends
