* ============================================================================
* tiskew_hdr_1.spice   header switch with enable chain, drive 1
* ============================================================================
.subckt tiskew_hdr_1 VSS VDD TVDD EN ENO
* The switch is three PMOS fingers of 2.78 um (8.34 um) between TVDD and the
* switched VDD. The gate driver and the ENO inverter run from TVDD and are
* sized like sg13g2_inv_1. Schematic on-resistance of the switch at 10 mV
* across it is 239 ohm at tt, 349 ohm at ss and 160 ohm at ff. The switch is
* as long as both inverter PMOS and the poly space between their gates, so
* that each inverter PMOS sits beside it in the layout.
XN_DRV G   EN VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_DRV G   EN TVDD TVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN_ENO ENO G  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_ENO ENO G  TVDD TVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP_SW0 VDD G  TVDD TVDD sg13_lv_pmos w=2.78u l=0.13u ng=1 m=1
XP_SW1 VDD G  TVDD TVDD sg13_lv_pmos w=2.78u l=0.13u ng=1 m=1
XP_SW2 VDD G  TVDD TVDD sg13_lv_pmos w=2.78u l=0.13u ng=1 m=1
.ends
