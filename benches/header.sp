Tiskew header on-resistance and off-state leakage
* ============================================================================
* header.sp   tiskew_hdr_1 switch on and off, DC operating points
* ============================================================================

* The on-resistance is taken with 10 mV across the switch, where the switch
* is linear. ENO is left open in both fixtures.
.param vds_on = 10m

* ---------------------------------------------------------------- on, EN high
V_ON_TVDD on_tvdd 0 {vdd}
V_ON_VDD  on_vdd  0 {vdd - vds_on}
V_ON_EN   on_en   0 {vdd}
XON       0 on_vdd on_tvdd on_en on_eno tiskew_hdr_1

* ---------------------------------------------------------------- off, EN low
* The switched VDD is held at 0 V, so the whole supply lies across the switch.
V_OFF_TVDD off_tvdd 0 {vdd}
V_OFF_VDD  off_vdd  0 0
V_OFF_EN   off_en   0 0
XOFF       0 off_vdd off_tvdd off_en off_eno tiskew_hdr_1

.control
set num_threads=1
op

* ---------------------------------------------------------------- on-resistance
* Current into the switched VDD source, which the switch alone carries
let hdr_1_on_ua  = 1e6 * i(v_on_vdd)
let hdr_1_on_ohm = (v(on_tvdd) - v(on_vdd)) / i(v_on_vdd)
print hdr_1_on_ua
print hdr_1_on_ohm

* ---------------------------------------------------------------- off-state leakage
* All that TVDD delivers, and the part of it that crosses the switch
let hdr_1_off_leak_na    = -1e9 * i(v_off_tvdd)
let hdr_1_switch_leak_na =  1e9 * i(v_off_vdd)
print hdr_1_off_leak_na
print hdr_1_switch_leak_na
.endc
.end
