* case_nand2_1, ports as signoff extract writes them
.subckt case_nand2_1 Y A B VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_nand2_1
