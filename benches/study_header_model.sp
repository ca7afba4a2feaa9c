* ============================================================================
* study_header_model.sp   schematic study model of the headers, not the cells
* ============================================================================
*
* These subcircuits stand in for tiskew_hdr_1 and tiskew_hdr_4 until the cells
* are drawn. They carry no layout parasitics and must not be used for sign-off.

* ---------------------------------------------------------------- study_hdr_1
* 6 x 1.36 um switch, 8.16 um in all
.subckt study_hdr_1 EN ENO VDD TVDD VSS

* gate driver, G falls when EN rises
XN_DRV G   EN  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_DRV G   EN  TVDD TVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* enable out, rises after G falls
XN_ENO ENO G   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_ENO ENO G   TVDD TVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* switch array
XP_SW  VDD G   TVDD TVDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=6

.ends study_hdr_1

* ---------------------------------------------------------------- study_hdr_4
* 24 x 1.36 um switch, 32.64 um in all
.subckt study_hdr_4 EN ENO VDD TVDD VSS

* HI-skew gate driver, slow fall of G and slow turn-on
XN_DRV G   EN  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP_DRV G   EN  TVDD TVDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=2

* enable out, rises after G falls
XN_ENO ENO G   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_ENO ENO G   TVDD TVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* switch array
XP_SW  VDD G   TVDD TVDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=24

.ends study_hdr_4
