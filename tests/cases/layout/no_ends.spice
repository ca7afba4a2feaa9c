* subcircuit cut short
.subckt no_ends Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
