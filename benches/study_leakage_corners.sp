study_leakage_corners
* ============================================================================
* study_leakage_corners.sp   header and inverter leakage at one corner
* ============================================================================

* Corner lines: process, temperature and supply. The deck is kept at tt, and
* each other corner is run from a copy with these three lines changed.
.lib cornerMOSlv.lib mos_tt
.temp  25
.param vdd = 1.2

.include study_header_model.sp

* ---------------------------------------------------------------- header, off
V_TVDD  tvdd    0  {vdd}
V_EN    en      0  0
V_SW    sw      0  0
X_HDR   en eno sw tvdd 0 study_hdr_1

* ---------------------------------------------------------------- inverter, input low
V_VDDL  vdd_lo  0  {vdd}
V_INL   in_lo   0  0
XN_LO   out_lo  in_lo  0       0       sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_LO   out_lo  in_lo  vdd_lo  vdd_lo  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* ---------------------------------------------------------------- inverter, input high
V_VDDH  vdd_hi  0  {vdd}
V_INH   in_hi   0  {vdd}
XN_HI   out_hi  in_hi  0       0       sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_HI   out_hi  in_hi  vdd_hi  vdd_hi  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.control
set num_threads=1
set rndseed=1
op

* Source currents are negative when the source delivers current.
let hdr_1_off_leak_na    = -1e9*i(V_TVDD)
let hdr_1_switch_leak_na =  1e9*i(V_SW)
let inv_in_low_leak_na   = -1e9*i(V_VDDL)
let inv_in_high_leak_na  = -1e9*i(V_VDDH)
let inv_in_high_gate_na  = -1e9*i(V_INH)
print hdr_1_off_leak_na
print hdr_1_switch_leak_na
print inv_in_low_leak_na
print inv_in_high_leak_na
print inv_in_high_gate_na
quit
.endc

.end
