* two_headers.spice   two chained headers in the block's subcircuit
.subckt tiskew_hdr_1 VSS VDD TVDD EN ENO
XN_DRV G   EN VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_DRV G   EN TVDD TVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN_ENO ENO G  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_ENO ENO G  TVDD TVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP_SW0 VDD G  TVDD TVDD sg13_lv_pmos w=2.78u l=0.13u ng=1 m=1
.ends

.subckt pipeline_block VDD VSS VDD_SW WAKE CLK RST_N D_0 D_1 D_2 D_3 Y_0 Y_1 Y_2 Y_3
XH_1 VSS VDD_SW VDD WAKE mid tiskew_hdr_1
XH_2 VSS VDD_SW VDD mid end tiskew_hdr_1
.ends
