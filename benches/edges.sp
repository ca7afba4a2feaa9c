Tiskew fast and slow edges of every skewed arc
* ============================================================================
* edges.sp   arc delays at the reference slew and a fanout-of-four load
* ============================================================================

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- input ramp
* 20% to 80% in 96.6 ps, so the straight ramp between the rails takes 161 ps
.param slew  = 96.6p
.param ramp  = {slew / 0.6}
.param up    = 100p
.param down  = 1.1n

* loads, replaced once the input capacitance is known
.param cl_invh_1_a = 1f
.param cl_invl_1_a = 1f
.param cl_nand2h_1_a_1 = 1f
.param cl_nand2h_1_b_1 = 1f
.param cl_nor2l_1_a_0 = 1f
.param cl_nor2l_1_b_0 = 1f
.param cl_invh_4_a = 1f
.param cl_invl_4_a = 1f
.param cl_a21oil_1_a1_10 = 1f
.param cl_a21oil_1_a2_10 = 1f
.param cl_a21oil_1_b1_00 = 1f
.param cl_a21oil_1_b1_01 = 1f
.param cl_a21oil_1_b1_10 = 1f
.param cl_a21oilc_1_a1_10 = 1f
.param cl_a21oilc_1_b1_00 = 1f
.param cl_a21oilc_1_b1_01 = 1f
.param cl_inv_1_a = 1f
.param cl_nand2_1_a_1 = 1f
.param cl_nand2_1_b_1 = 1f
.param cl_nor2_1_a_0 = 1f
.param cl_nor2_1_b_0 = 1f
.param cl_inv_4_a = 1f
.param cl_a21oi_1_a1_10 = 1f
.param cl_a21oi_1_a2_10 = 1f
.param cl_a21oi_1_b1_00 = 1f
.param cl_a21oi_1_b1_01 = 1f
.param cl_a21oi_1_b1_10 = 1f

* ---------------------------------------------------------------- invh_1
VA_INVH_1_A a_invh_1_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVH_1_A   y_invh_1_a a_invh_1_a vdd 0 tiskew_invh_1
CL_INVH_1_A y_invh_1_a 0 {cl_invh_1_a}

* ---------------------------------------------------------------- invl_1
VA_INVL_1_A a_invl_1_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVL_1_A   y_invl_1_a a_invl_1_a vdd 0 tiskew_invl_1
CL_INVL_1_A y_invl_1_a 0 {cl_invl_1_a}

* ---------------------------------------------------------------- nand2h_1
VA_NAND2H_1_A_1 a_nand2h_1_a_1 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNAND2H_1_A_1   y_nand2h_1_a_1 a_nand2h_1_a_1 vdd vdd 0 tiskew_nand2h_1
CL_NAND2H_1_A_1 y_nand2h_1_a_1 0 {cl_nand2h_1_a_1}
VA_NAND2H_1_B_1 a_nand2h_1_b_1 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNAND2H_1_B_1   y_nand2h_1_b_1 vdd a_nand2h_1_b_1 vdd 0 tiskew_nand2h_1
CL_NAND2H_1_B_1 y_nand2h_1_b_1 0 {cl_nand2h_1_b_1}

* ---------------------------------------------------------------- nor2l_1
VA_NOR2L_1_A_0 a_nor2l_1_a_0 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNOR2L_1_A_0   y_nor2l_1_a_0 a_nor2l_1_a_0 0 vdd 0 tiskew_nor2l_1
CL_NOR2L_1_A_0 y_nor2l_1_a_0 0 {cl_nor2l_1_a_0}
VA_NOR2L_1_B_0 a_nor2l_1_b_0 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNOR2L_1_B_0   y_nor2l_1_b_0 0 a_nor2l_1_b_0 vdd 0 tiskew_nor2l_1
CL_NOR2L_1_B_0 y_nor2l_1_b_0 0 {cl_nor2l_1_b_0}

* ---------------------------------------------------------------- invh_4
VA_INVH_4_A a_invh_4_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVH_4_A   y_invh_4_a a_invh_4_a vdd 0 tiskew_invh_4
CL_INVH_4_A y_invh_4_a 0 {cl_invh_4_a}

* ---------------------------------------------------------------- invl_4
VA_INVL_4_A a_invl_4_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVL_4_A   y_invl_4_a a_invl_4_a vdd 0 tiskew_invl_4
CL_INVL_4_A y_invl_4_a 0 {cl_invl_4_a}

* ---------------------------------------------------------------- a21oil_1
* Arcs are named by the switching pin and the levels of the others in port order.
VA_A21OIL_1_A1_10 a_a21oil_1_a1_10 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OIL_1_A1_10   y_a21oil_1_a1_10 a_a21oil_1_a1_10 vdd 0 vdd 0 tiskew_a21oil_1
CL_A21OIL_1_A1_10 y_a21oil_1_a1_10 0 {cl_a21oil_1_a1_10}
VA_A21OIL_1_A2_10 a_a21oil_1_a2_10 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OIL_1_A2_10   y_a21oil_1_a2_10 vdd a_a21oil_1_a2_10 0 vdd 0 tiskew_a21oil_1
CL_A21OIL_1_A2_10 y_a21oil_1_a2_10 0 {cl_a21oil_1_a2_10}
VA_A21OIL_1_B1_00 a_a21oil_1_b1_00 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OIL_1_B1_00   y_a21oil_1_b1_00 0 0 a_a21oil_1_b1_00 vdd 0 tiskew_a21oil_1
CL_A21OIL_1_B1_00 y_a21oil_1_b1_00 0 {cl_a21oil_1_b1_00}
VA_A21OIL_1_B1_01 a_a21oil_1_b1_01 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OIL_1_B1_01   y_a21oil_1_b1_01 0 vdd a_a21oil_1_b1_01 vdd 0 tiskew_a21oil_1
CL_A21OIL_1_B1_01 y_a21oil_1_b1_01 0 {cl_a21oil_1_b1_01}
VA_A21OIL_1_B1_10 a_a21oil_1_b1_10 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OIL_1_B1_10   y_a21oil_1_b1_10 vdd 0 a_a21oil_1_b1_10 vdd 0 tiskew_a21oil_1
CL_A21OIL_1_B1_10 y_a21oil_1_b1_10 0 {cl_a21oil_1_b1_10}

* ---------------------------------------------------------------- a21oilc_1
* A2 and B1 with A1 high and the other low would leave Y undriven, so they have no arc.
VA_A21OILC_1_A1_10 a_a21oilc_1_a1_10 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OILC_1_A1_10   y_a21oilc_1_a1_10 a_a21oilc_1_a1_10 vdd 0 vdd 0 tiskew_a21oilc_1
CL_A21OILC_1_A1_10 y_a21oilc_1_a1_10 0 {cl_a21oilc_1_a1_10}
VA_A21OILC_1_B1_00 a_a21oilc_1_b1_00 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OILC_1_B1_00   y_a21oilc_1_b1_00 0 0 a_a21oilc_1_b1_00 vdd 0 tiskew_a21oilc_1
CL_A21OILC_1_B1_00 y_a21oilc_1_b1_00 0 {cl_a21oilc_1_b1_00}
VA_A21OILC_1_B1_01 a_a21oilc_1_b1_01 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OILC_1_B1_01   y_a21oilc_1_b1_01 0 vdd a_a21oilc_1_b1_01 vdd 0 tiskew_a21oilc_1
CL_A21OILC_1_B1_01 y_a21oilc_1_b1_01 0 {cl_a21oilc_1_b1_01}

* ---------------------------------------------------------------- kit cells
* The nearest kit cells, on the same arcs and loads, printed for comparison only

* ---------------------------------------------------------------- inv_1
VA_INV_1_A a_inv_1_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINV_1_A   y_inv_1_a a_inv_1_a vdd 0 sg13g2_inv_1
CL_INV_1_A y_inv_1_a 0 {cl_inv_1_a}

* ---------------------------------------------------------------- nand2_1
VA_NAND2_1_A_1 a_nand2_1_a_1 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNAND2_1_A_1   y_nand2_1_a_1 a_nand2_1_a_1 vdd vdd 0 sg13g2_nand2_1
CL_NAND2_1_A_1 y_nand2_1_a_1 0 {cl_nand2_1_a_1}
VA_NAND2_1_B_1 a_nand2_1_b_1 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNAND2_1_B_1   y_nand2_1_b_1 vdd a_nand2_1_b_1 vdd 0 sg13g2_nand2_1
CL_NAND2_1_B_1 y_nand2_1_b_1 0 {cl_nand2_1_b_1}

* ---------------------------------------------------------------- nor2_1
VA_NOR2_1_A_0 a_nor2_1_a_0 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNOR2_1_A_0   y_nor2_1_a_0 a_nor2_1_a_0 0 vdd 0 sg13g2_nor2_1
CL_NOR2_1_A_0 y_nor2_1_a_0 0 {cl_nor2_1_a_0}
VA_NOR2_1_B_0 a_nor2_1_b_0 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNOR2_1_B_0   y_nor2_1_b_0 0 a_nor2_1_b_0 vdd 0 sg13g2_nor2_1
CL_NOR2_1_B_0 y_nor2_1_b_0 0 {cl_nor2_1_b_0}

* ---------------------------------------------------------------- inv_4
VA_INV_4_A a_inv_4_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINV_4_A   y_inv_4_a a_inv_4_a vdd 0 sg13g2_inv_4
CL_INV_4_A y_inv_4_a 0 {cl_inv_4_a}

* ---------------------------------------------------------------- a21oi_1
VA_A21OI_1_A1_10 a_a21oi_1_a1_10 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OI_1_A1_10   y_a21oi_1_a1_10 a_a21oi_1_a1_10 vdd 0 vdd 0 sg13g2_a21oi_1
CL_A21OI_1_A1_10 y_a21oi_1_a1_10 0 {cl_a21oi_1_a1_10}
VA_A21OI_1_A2_10 a_a21oi_1_a2_10 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OI_1_A2_10   y_a21oi_1_a2_10 vdd a_a21oi_1_a2_10 0 vdd 0 sg13g2_a21oi_1
CL_A21OI_1_A2_10 y_a21oi_1_a2_10 0 {cl_a21oi_1_a2_10}
VA_A21OI_1_B1_00 a_a21oi_1_b1_00 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OI_1_B1_00   y_a21oi_1_b1_00 0 0 a_a21oi_1_b1_00 vdd 0 sg13g2_a21oi_1
CL_A21OI_1_B1_00 y_a21oi_1_b1_00 0 {cl_a21oi_1_b1_00}
VA_A21OI_1_B1_01 a_a21oi_1_b1_01 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OI_1_B1_01   y_a21oi_1_b1_01 0 vdd a_a21oi_1_b1_01 vdd 0 sg13g2_a21oi_1
CL_A21OI_1_B1_01 y_a21oi_1_b1_01 0 {cl_a21oi_1_b1_01}
VA_A21OI_1_B1_10 a_a21oi_1_b1_10 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OI_1_B1_10   y_a21oi_1_b1_10 vdd 0 a_a21oi_1_b1_10 vdd 0 sg13g2_a21oi_1
CL_A21OI_1_B1_10 y_a21oi_1_b1_10 0 {cl_a21oi_1_b1_10}

.control
set num_threads=1

* ---------------------------------------------------------------- input capacitance
* The charge over the rising swing runs between two settled states, so the
* placeholder load does not change it.
tran 1p 1n 0 1p
let supply = v(vdd)[0]
meas tran q_invh_1_a integ i(va_invh_1_a) from=0 to=1n
meas tran q_invl_1_a integ i(va_invl_1_a) from=0 to=1n
meas tran q_nand2h_1_a_1 integ i(va_nand2h_1_a_1) from=0 to=1n
meas tran q_nand2h_1_b_1 integ i(va_nand2h_1_b_1) from=0 to=1n
meas tran q_nor2l_1_a_0 integ i(va_nor2l_1_a_0) from=0 to=1n
meas tran q_nor2l_1_b_0 integ i(va_nor2l_1_b_0) from=0 to=1n
meas tran q_invh_4_a integ i(va_invh_4_a) from=0 to=1n
meas tran q_invl_4_a integ i(va_invl_4_a) from=0 to=1n
meas tran q_a21oil_1_a1_10 integ i(va_a21oil_1_a1_10) from=0 to=1n
meas tran q_a21oil_1_a2_10 integ i(va_a21oil_1_a2_10) from=0 to=1n
meas tran q_a21oil_1_b1_00 integ i(va_a21oil_1_b1_00) from=0 to=1n
meas tran q_a21oil_1_b1_01 integ i(va_a21oil_1_b1_01) from=0 to=1n
meas tran q_a21oil_1_b1_10 integ i(va_a21oil_1_b1_10) from=0 to=1n
meas tran q_a21oilc_1_a1_10 integ i(va_a21oilc_1_a1_10) from=0 to=1n
meas tran q_a21oilc_1_b1_00 integ i(va_a21oilc_1_b1_00) from=0 to=1n
meas tran q_a21oilc_1_b1_01 integ i(va_a21oilc_1_b1_01) from=0 to=1n
meas tran q_inv_1_a integ i(va_inv_1_a) from=0 to=1n
meas tran q_nand2_1_a_1 integ i(va_nand2_1_a_1) from=0 to=1n
meas tran q_nand2_1_b_1 integ i(va_nand2_1_b_1) from=0 to=1n
meas tran q_nor2_1_a_0 integ i(va_nor2_1_a_0) from=0 to=1n
meas tran q_nor2_1_b_0 integ i(va_nor2_1_b_0) from=0 to=1n
meas tran q_inv_4_a integ i(va_inv_4_a) from=0 to=1n
meas tran q_a21oi_1_a1_10 integ i(va_a21oi_1_a1_10) from=0 to=1n
meas tran q_a21oi_1_a2_10 integ i(va_a21oi_1_a2_10) from=0 to=1n
meas tran q_a21oi_1_b1_00 integ i(va_a21oi_1_b1_00) from=0 to=1n
meas tran q_a21oi_1_b1_01 integ i(va_a21oi_1_b1_01) from=0 to=1n
meas tran q_a21oi_1_b1_10 integ i(va_a21oi_1_b1_10) from=0 to=1n

let invh_1_a_cin_ff  = -q_invh_1_a / supply * 1e15
let invl_1_a_cin_ff  = -q_invl_1_a / supply * 1e15
let invh_1_a_load_ff = 4 * invh_1_a_cin_ff
let invl_1_a_load_ff = 4 * invl_1_a_cin_ff
print invh_1_a_cin_ff invh_1_a_load_ff invl_1_a_cin_ff invl_1_a_load_ff
let nand2h_1_a_1_cin_ff  = -q_nand2h_1_a_1 / supply * 1e15
let nand2h_1_a_1_load_ff = 4 * nand2h_1_a_1_cin_ff
print nand2h_1_a_1_cin_ff nand2h_1_a_1_load_ff
let nand2h_1_b_1_cin_ff  = -q_nand2h_1_b_1 / supply * 1e15
let nand2h_1_b_1_load_ff = 4 * nand2h_1_b_1_cin_ff
print nand2h_1_b_1_cin_ff nand2h_1_b_1_load_ff
let nor2l_1_a_0_cin_ff  = -q_nor2l_1_a_0 / supply * 1e15
let nor2l_1_a_0_load_ff = 4 * nor2l_1_a_0_cin_ff
print nor2l_1_a_0_cin_ff nor2l_1_a_0_load_ff
let nor2l_1_b_0_cin_ff  = -q_nor2l_1_b_0 / supply * 1e15
let nor2l_1_b_0_load_ff = 4 * nor2l_1_b_0_cin_ff
print nor2l_1_b_0_cin_ff nor2l_1_b_0_load_ff
let invh_4_a_cin_ff  = -q_invh_4_a / supply * 1e15
let invl_4_a_cin_ff  = -q_invl_4_a / supply * 1e15
let invh_4_a_load_ff = 4 * invh_4_a_cin_ff
let invl_4_a_load_ff = 4 * invl_4_a_cin_ff
print invh_4_a_cin_ff invh_4_a_load_ff invl_4_a_cin_ff invl_4_a_load_ff
let a21oil_1_a1_10_cin_ff  = -q_a21oil_1_a1_10 / supply * 1e15
let a21oil_1_a1_10_load_ff = 4 * a21oil_1_a1_10_cin_ff
print a21oil_1_a1_10_cin_ff a21oil_1_a1_10_load_ff
let a21oil_1_a2_10_cin_ff  = -q_a21oil_1_a2_10 / supply * 1e15
let a21oil_1_a2_10_load_ff = 4 * a21oil_1_a2_10_cin_ff
print a21oil_1_a2_10_cin_ff a21oil_1_a2_10_load_ff
let a21oil_1_b1_00_cin_ff  = -q_a21oil_1_b1_00 / supply * 1e15
let a21oil_1_b1_00_load_ff = 4 * a21oil_1_b1_00_cin_ff
print a21oil_1_b1_00_cin_ff a21oil_1_b1_00_load_ff
let a21oil_1_b1_01_cin_ff  = -q_a21oil_1_b1_01 / supply * 1e15
let a21oil_1_b1_01_load_ff = 4 * a21oil_1_b1_01_cin_ff
print a21oil_1_b1_01_cin_ff a21oil_1_b1_01_load_ff
let a21oil_1_b1_10_cin_ff  = -q_a21oil_1_b1_10 / supply * 1e15
let a21oil_1_b1_10_load_ff = 4 * a21oil_1_b1_10_cin_ff
print a21oil_1_b1_10_cin_ff a21oil_1_b1_10_load_ff
let a21oilc_1_a1_10_cin_ff  = -q_a21oilc_1_a1_10 / supply * 1e15
let a21oilc_1_a1_10_load_ff = 4 * a21oilc_1_a1_10_cin_ff
print a21oilc_1_a1_10_cin_ff a21oilc_1_a1_10_load_ff
let a21oilc_1_b1_00_cin_ff  = -q_a21oilc_1_b1_00 / supply * 1e15
let a21oilc_1_b1_00_load_ff = 4 * a21oilc_1_b1_00_cin_ff
print a21oilc_1_b1_00_cin_ff a21oilc_1_b1_00_load_ff
let a21oilc_1_b1_01_cin_ff  = -q_a21oilc_1_b1_01 / supply * 1e15
let a21oilc_1_b1_01_load_ff = 4 * a21oilc_1_b1_01_cin_ff
print a21oilc_1_b1_01_cin_ff a21oilc_1_b1_01_load_ff
let inv_1_a_cin_ff  = -q_inv_1_a / supply * 1e15
let inv_1_a_load_ff = 4 * inv_1_a_cin_ff
print inv_1_a_cin_ff inv_1_a_load_ff
let nand2_1_a_1_cin_ff  = -q_nand2_1_a_1 / supply * 1e15
let nand2_1_a_1_load_ff = 4 * nand2_1_a_1_cin_ff
print nand2_1_a_1_cin_ff nand2_1_a_1_load_ff
let nand2_1_b_1_cin_ff  = -q_nand2_1_b_1 / supply * 1e15
let nand2_1_b_1_load_ff = 4 * nand2_1_b_1_cin_ff
print nand2_1_b_1_cin_ff nand2_1_b_1_load_ff
let nor2_1_a_0_cin_ff  = -q_nor2_1_a_0 / supply * 1e15
let nor2_1_a_0_load_ff = 4 * nor2_1_a_0_cin_ff
print nor2_1_a_0_cin_ff nor2_1_a_0_load_ff
let nor2_1_b_0_cin_ff  = -q_nor2_1_b_0 / supply * 1e15
let nor2_1_b_0_load_ff = 4 * nor2_1_b_0_cin_ff
print nor2_1_b_0_cin_ff nor2_1_b_0_load_ff
let inv_4_a_cin_ff  = -q_inv_4_a / supply * 1e15
let inv_4_a_load_ff = 4 * inv_4_a_cin_ff
print inv_4_a_cin_ff inv_4_a_load_ff
let a21oi_1_a1_10_cin_ff  = -q_a21oi_1_a1_10 / supply * 1e15
let a21oi_1_a1_10_load_ff = 4 * a21oi_1_a1_10_cin_ff
print a21oi_1_a1_10_cin_ff a21oi_1_a1_10_load_ff
let a21oi_1_a2_10_cin_ff  = -q_a21oi_1_a2_10 / supply * 1e15
let a21oi_1_a2_10_load_ff = 4 * a21oi_1_a2_10_cin_ff
print a21oi_1_a2_10_cin_ff a21oi_1_a2_10_load_ff
let a21oi_1_b1_00_cin_ff  = -q_a21oi_1_b1_00 / supply * 1e15
let a21oi_1_b1_00_load_ff = 4 * a21oi_1_b1_00_cin_ff
print a21oi_1_b1_00_cin_ff a21oi_1_b1_00_load_ff
let a21oi_1_b1_01_cin_ff  = -q_a21oi_1_b1_01 / supply * 1e15
let a21oi_1_b1_01_load_ff = 4 * a21oi_1_b1_01_cin_ff
print a21oi_1_b1_01_cin_ff a21oi_1_b1_01_load_ff
let a21oi_1_b1_10_cin_ff  = -q_a21oi_1_b1_10 / supply * 1e15
let a21oi_1_b1_10_load_ff = 4 * a21oi_1_b1_10_cin_ff
print a21oi_1_b1_10_cin_ff a21oi_1_b1_10_load_ff

* ---------------------------------------------------------------- fanout-of-four loads
let load = invh_1_a_load_ff * 1e-15
alterparam cl_invh_1_a = $&load
let load = invl_1_a_load_ff * 1e-15
alterparam cl_invl_1_a = $&load
let load = nand2h_1_a_1_load_ff * 1e-15
alterparam cl_nand2h_1_a_1 = $&load
let load = nand2h_1_b_1_load_ff * 1e-15
alterparam cl_nand2h_1_b_1 = $&load
let load = nor2l_1_a_0_load_ff * 1e-15
alterparam cl_nor2l_1_a_0 = $&load
let load = nor2l_1_b_0_load_ff * 1e-15
alterparam cl_nor2l_1_b_0 = $&load
let load = invh_4_a_load_ff * 1e-15
alterparam cl_invh_4_a = $&load
let load = invl_4_a_load_ff * 1e-15
alterparam cl_invl_4_a = $&load
let load = a21oil_1_a1_10_load_ff * 1e-15
alterparam cl_a21oil_1_a1_10 = $&load
let load = a21oil_1_a2_10_load_ff * 1e-15
alterparam cl_a21oil_1_a2_10 = $&load
let load = a21oil_1_b1_00_load_ff * 1e-15
alterparam cl_a21oil_1_b1_00 = $&load
let load = a21oil_1_b1_01_load_ff * 1e-15
alterparam cl_a21oil_1_b1_01 = $&load
let load = a21oil_1_b1_10_load_ff * 1e-15
alterparam cl_a21oil_1_b1_10 = $&load
let load = a21oilc_1_a1_10_load_ff * 1e-15
alterparam cl_a21oilc_1_a1_10 = $&load
let load = a21oilc_1_b1_00_load_ff * 1e-15
alterparam cl_a21oilc_1_b1_00 = $&load
let load = a21oilc_1_b1_01_load_ff * 1e-15
alterparam cl_a21oilc_1_b1_01 = $&load
let load = inv_1_a_load_ff * 1e-15
alterparam cl_inv_1_a = $&load
let load = nand2_1_a_1_load_ff * 1e-15
alterparam cl_nand2_1_a_1 = $&load
let load = nand2_1_b_1_load_ff * 1e-15
alterparam cl_nand2_1_b_1 = $&load
let load = nor2_1_a_0_load_ff * 1e-15
alterparam cl_nor2_1_a_0 = $&load
let load = nor2_1_b_0_load_ff * 1e-15
alterparam cl_nor2_1_b_0 = $&load
let load = inv_4_a_load_ff * 1e-15
alterparam cl_inv_4_a = $&load
let load = a21oi_1_a1_10_load_ff * 1e-15
alterparam cl_a21oi_1_a1_10 = $&load
let load = a21oi_1_a2_10_load_ff * 1e-15
alterparam cl_a21oi_1_a2_10 = $&load
let load = a21oi_1_b1_00_load_ff * 1e-15
alterparam cl_a21oi_1_b1_00 = $&load
let load = a21oi_1_b1_01_load_ff * 1e-15
alterparam cl_a21oi_1_b1_01 = $&load
let load = a21oi_1_b1_10_load_ff * 1e-15
alterparam cl_a21oi_1_b1_10 = $&load

* ---------------------------------------------------------------- delays
* Vectors of the first transient stay in its plot, so the threshold is taken
* again here. Each delay is named after its output edge, and
* benches/edges_post.py sorts the edges into fast and slow.
reset
tran 1p 2.2n 0 1p
let half = v(vdd)[0] / 2
meas tran t_invh_1_a_fall trig v(a_invh_1_a) val=$&half rise=1 targ v(y_invh_1_a) val=$&half fall=1
meas tran t_invh_1_a_rise trig v(a_invh_1_a) val=$&half fall=1 targ v(y_invh_1_a) val=$&half rise=1
meas tran t_invl_1_a_fall trig v(a_invl_1_a) val=$&half rise=1 targ v(y_invl_1_a) val=$&half fall=1
meas tran t_invl_1_a_rise trig v(a_invl_1_a) val=$&half fall=1 targ v(y_invl_1_a) val=$&half rise=1
meas tran t_nand2h_1_a_1_fall trig v(a_nand2h_1_a_1) val=$&half rise=1 targ v(y_nand2h_1_a_1) val=$&half fall=1
meas tran t_nand2h_1_a_1_rise trig v(a_nand2h_1_a_1) val=$&half fall=1 targ v(y_nand2h_1_a_1) val=$&half rise=1
meas tran t_nand2h_1_b_1_fall trig v(a_nand2h_1_b_1) val=$&half rise=1 targ v(y_nand2h_1_b_1) val=$&half fall=1
meas tran t_nand2h_1_b_1_rise trig v(a_nand2h_1_b_1) val=$&half fall=1 targ v(y_nand2h_1_b_1) val=$&half rise=1
meas tran t_nor2l_1_a_0_fall trig v(a_nor2l_1_a_0) val=$&half rise=1 targ v(y_nor2l_1_a_0) val=$&half fall=1
meas tran t_nor2l_1_a_0_rise trig v(a_nor2l_1_a_0) val=$&half fall=1 targ v(y_nor2l_1_a_0) val=$&half rise=1
meas tran t_nor2l_1_b_0_fall trig v(a_nor2l_1_b_0) val=$&half rise=1 targ v(y_nor2l_1_b_0) val=$&half fall=1
meas tran t_nor2l_1_b_0_rise trig v(a_nor2l_1_b_0) val=$&half fall=1 targ v(y_nor2l_1_b_0) val=$&half rise=1
meas tran t_invh_4_a_fall trig v(a_invh_4_a) val=$&half rise=1 targ v(y_invh_4_a) val=$&half fall=1
meas tran t_invh_4_a_rise trig v(a_invh_4_a) val=$&half fall=1 targ v(y_invh_4_a) val=$&half rise=1
meas tran t_invl_4_a_fall trig v(a_invl_4_a) val=$&half rise=1 targ v(y_invl_4_a) val=$&half fall=1
meas tran t_invl_4_a_rise trig v(a_invl_4_a) val=$&half fall=1 targ v(y_invl_4_a) val=$&half rise=1
meas tran t_a21oil_1_a1_10_fall trig v(a_a21oil_1_a1_10) val=$&half rise=1 targ v(y_a21oil_1_a1_10) val=$&half fall=1
meas tran t_a21oil_1_a1_10_rise trig v(a_a21oil_1_a1_10) val=$&half fall=1 targ v(y_a21oil_1_a1_10) val=$&half rise=1
meas tran t_a21oil_1_a2_10_fall trig v(a_a21oil_1_a2_10) val=$&half rise=1 targ v(y_a21oil_1_a2_10) val=$&half fall=1
meas tran t_a21oil_1_a2_10_rise trig v(a_a21oil_1_a2_10) val=$&half fall=1 targ v(y_a21oil_1_a2_10) val=$&half rise=1
meas tran t_a21oil_1_b1_00_fall trig v(a_a21oil_1_b1_00) val=$&half rise=1 targ v(y_a21oil_1_b1_00) val=$&half fall=1
meas tran t_a21oil_1_b1_00_rise trig v(a_a21oil_1_b1_00) val=$&half fall=1 targ v(y_a21oil_1_b1_00) val=$&half rise=1
meas tran t_a21oil_1_b1_01_fall trig v(a_a21oil_1_b1_01) val=$&half rise=1 targ v(y_a21oil_1_b1_01) val=$&half fall=1
meas tran t_a21oil_1_b1_01_rise trig v(a_a21oil_1_b1_01) val=$&half fall=1 targ v(y_a21oil_1_b1_01) val=$&half rise=1
meas tran t_a21oil_1_b1_10_fall trig v(a_a21oil_1_b1_10) val=$&half rise=1 targ v(y_a21oil_1_b1_10) val=$&half fall=1
meas tran t_a21oil_1_b1_10_rise trig v(a_a21oil_1_b1_10) val=$&half fall=1 targ v(y_a21oil_1_b1_10) val=$&half rise=1
meas tran t_a21oilc_1_a1_10_fall trig v(a_a21oilc_1_a1_10) val=$&half rise=1 targ v(y_a21oilc_1_a1_10) val=$&half fall=1
meas tran t_a21oilc_1_a1_10_rise trig v(a_a21oilc_1_a1_10) val=$&half fall=1 targ v(y_a21oilc_1_a1_10) val=$&half rise=1
meas tran t_a21oilc_1_b1_00_fall trig v(a_a21oilc_1_b1_00) val=$&half rise=1 targ v(y_a21oilc_1_b1_00) val=$&half fall=1
meas tran t_a21oilc_1_b1_00_rise trig v(a_a21oilc_1_b1_00) val=$&half fall=1 targ v(y_a21oilc_1_b1_00) val=$&half rise=1
meas tran t_a21oilc_1_b1_01_fall trig v(a_a21oilc_1_b1_01) val=$&half rise=1 targ v(y_a21oilc_1_b1_01) val=$&half fall=1
meas tran t_a21oilc_1_b1_01_rise trig v(a_a21oilc_1_b1_01) val=$&half fall=1 targ v(y_a21oilc_1_b1_01) val=$&half rise=1
meas tran t_inv_1_a_fall trig v(a_inv_1_a) val=$&half rise=1 targ v(y_inv_1_a) val=$&half fall=1
meas tran t_inv_1_a_rise trig v(a_inv_1_a) val=$&half fall=1 targ v(y_inv_1_a) val=$&half rise=1
meas tran t_nand2_1_a_1_fall trig v(a_nand2_1_a_1) val=$&half rise=1 targ v(y_nand2_1_a_1) val=$&half fall=1
meas tran t_nand2_1_a_1_rise trig v(a_nand2_1_a_1) val=$&half fall=1 targ v(y_nand2_1_a_1) val=$&half rise=1
meas tran t_nand2_1_b_1_fall trig v(a_nand2_1_b_1) val=$&half rise=1 targ v(y_nand2_1_b_1) val=$&half fall=1
meas tran t_nand2_1_b_1_rise trig v(a_nand2_1_b_1) val=$&half fall=1 targ v(y_nand2_1_b_1) val=$&half rise=1
meas tran t_nor2_1_a_0_fall trig v(a_nor2_1_a_0) val=$&half rise=1 targ v(y_nor2_1_a_0) val=$&half fall=1
meas tran t_nor2_1_a_0_rise trig v(a_nor2_1_a_0) val=$&half fall=1 targ v(y_nor2_1_a_0) val=$&half rise=1
meas tran t_nor2_1_b_0_fall trig v(a_nor2_1_b_0) val=$&half rise=1 targ v(y_nor2_1_b_0) val=$&half fall=1
meas tran t_nor2_1_b_0_rise trig v(a_nor2_1_b_0) val=$&half fall=1 targ v(y_nor2_1_b_0) val=$&half rise=1
meas tran t_inv_4_a_fall trig v(a_inv_4_a) val=$&half rise=1 targ v(y_inv_4_a) val=$&half fall=1
meas tran t_inv_4_a_rise trig v(a_inv_4_a) val=$&half fall=1 targ v(y_inv_4_a) val=$&half rise=1
meas tran t_a21oi_1_a1_10_fall trig v(a_a21oi_1_a1_10) val=$&half rise=1 targ v(y_a21oi_1_a1_10) val=$&half fall=1
meas tran t_a21oi_1_a1_10_rise trig v(a_a21oi_1_a1_10) val=$&half fall=1 targ v(y_a21oi_1_a1_10) val=$&half rise=1
meas tran t_a21oi_1_a2_10_fall trig v(a_a21oi_1_a2_10) val=$&half rise=1 targ v(y_a21oi_1_a2_10) val=$&half fall=1
meas tran t_a21oi_1_a2_10_rise trig v(a_a21oi_1_a2_10) val=$&half fall=1 targ v(y_a21oi_1_a2_10) val=$&half rise=1
meas tran t_a21oi_1_b1_00_fall trig v(a_a21oi_1_b1_00) val=$&half rise=1 targ v(y_a21oi_1_b1_00) val=$&half fall=1
meas tran t_a21oi_1_b1_00_rise trig v(a_a21oi_1_b1_00) val=$&half fall=1 targ v(y_a21oi_1_b1_00) val=$&half rise=1
meas tran t_a21oi_1_b1_01_fall trig v(a_a21oi_1_b1_01) val=$&half rise=1 targ v(y_a21oi_1_b1_01) val=$&half fall=1
meas tran t_a21oi_1_b1_01_rise trig v(a_a21oi_1_b1_01) val=$&half fall=1 targ v(y_a21oi_1_b1_01) val=$&half rise=1
meas tran t_a21oi_1_b1_10_fall trig v(a_a21oi_1_b1_10) val=$&half rise=1 targ v(y_a21oi_1_b1_10) val=$&half fall=1
meas tran t_a21oi_1_b1_10_rise trig v(a_a21oi_1_b1_10) val=$&half fall=1 targ v(y_a21oi_1_b1_10) val=$&half rise=1

let invh_1_a_fall_ps = t_invh_1_a_fall * 1e12
let invh_1_a_rise_ps = t_invh_1_a_rise * 1e12
let invl_1_a_fall_ps = t_invl_1_a_fall * 1e12
let invl_1_a_rise_ps = t_invl_1_a_rise * 1e12
print invh_1_a_fall_ps invh_1_a_rise_ps invl_1_a_fall_ps invl_1_a_rise_ps
let nand2h_1_a_1_fall_ps = t_nand2h_1_a_1_fall * 1e12
let nand2h_1_a_1_rise_ps = t_nand2h_1_a_1_rise * 1e12
print nand2h_1_a_1_fall_ps nand2h_1_a_1_rise_ps
let nand2h_1_b_1_fall_ps = t_nand2h_1_b_1_fall * 1e12
let nand2h_1_b_1_rise_ps = t_nand2h_1_b_1_rise * 1e12
print nand2h_1_b_1_fall_ps nand2h_1_b_1_rise_ps
let nor2l_1_a_0_fall_ps = t_nor2l_1_a_0_fall * 1e12
let nor2l_1_a_0_rise_ps = t_nor2l_1_a_0_rise * 1e12
print nor2l_1_a_0_fall_ps nor2l_1_a_0_rise_ps
let nor2l_1_b_0_fall_ps = t_nor2l_1_b_0_fall * 1e12
let nor2l_1_b_0_rise_ps = t_nor2l_1_b_0_rise * 1e12
print nor2l_1_b_0_fall_ps nor2l_1_b_0_rise_ps
let invh_4_a_fall_ps = t_invh_4_a_fall * 1e12
let invh_4_a_rise_ps = t_invh_4_a_rise * 1e12
let invl_4_a_fall_ps = t_invl_4_a_fall * 1e12
let invl_4_a_rise_ps = t_invl_4_a_rise * 1e12
print invh_4_a_fall_ps invh_4_a_rise_ps invl_4_a_fall_ps invl_4_a_rise_ps
let a21oil_1_a1_10_fall_ps = t_a21oil_1_a1_10_fall * 1e12
let a21oil_1_a1_10_rise_ps = t_a21oil_1_a1_10_rise * 1e12
print a21oil_1_a1_10_fall_ps a21oil_1_a1_10_rise_ps
let a21oil_1_a2_10_fall_ps = t_a21oil_1_a2_10_fall * 1e12
let a21oil_1_a2_10_rise_ps = t_a21oil_1_a2_10_rise * 1e12
print a21oil_1_a2_10_fall_ps a21oil_1_a2_10_rise_ps
let a21oil_1_b1_00_fall_ps = t_a21oil_1_b1_00_fall * 1e12
let a21oil_1_b1_00_rise_ps = t_a21oil_1_b1_00_rise * 1e12
print a21oil_1_b1_00_fall_ps a21oil_1_b1_00_rise_ps
let a21oil_1_b1_01_fall_ps = t_a21oil_1_b1_01_fall * 1e12
let a21oil_1_b1_01_rise_ps = t_a21oil_1_b1_01_rise * 1e12
print a21oil_1_b1_01_fall_ps a21oil_1_b1_01_rise_ps
let a21oil_1_b1_10_fall_ps = t_a21oil_1_b1_10_fall * 1e12
let a21oil_1_b1_10_rise_ps = t_a21oil_1_b1_10_rise * 1e12
print a21oil_1_b1_10_fall_ps a21oil_1_b1_10_rise_ps
let a21oilc_1_a1_10_fall_ps = t_a21oilc_1_a1_10_fall * 1e12
let a21oilc_1_a1_10_rise_ps = t_a21oilc_1_a1_10_rise * 1e12
print a21oilc_1_a1_10_fall_ps a21oilc_1_a1_10_rise_ps
let a21oilc_1_b1_00_fall_ps = t_a21oilc_1_b1_00_fall * 1e12
let a21oilc_1_b1_00_rise_ps = t_a21oilc_1_b1_00_rise * 1e12
print a21oilc_1_b1_00_fall_ps a21oilc_1_b1_00_rise_ps
let a21oilc_1_b1_01_fall_ps = t_a21oilc_1_b1_01_fall * 1e12
let a21oilc_1_b1_01_rise_ps = t_a21oilc_1_b1_01_rise * 1e12
print a21oilc_1_b1_01_fall_ps a21oilc_1_b1_01_rise_ps
let inv_1_a_fall_ps = t_inv_1_a_fall * 1e12
let inv_1_a_rise_ps = t_inv_1_a_rise * 1e12
print inv_1_a_fall_ps inv_1_a_rise_ps
let nand2_1_a_1_fall_ps = t_nand2_1_a_1_fall * 1e12
let nand2_1_a_1_rise_ps = t_nand2_1_a_1_rise * 1e12
print nand2_1_a_1_fall_ps nand2_1_a_1_rise_ps
let nand2_1_b_1_fall_ps = t_nand2_1_b_1_fall * 1e12
let nand2_1_b_1_rise_ps = t_nand2_1_b_1_rise * 1e12
print nand2_1_b_1_fall_ps nand2_1_b_1_rise_ps
let nor2_1_a_0_fall_ps = t_nor2_1_a_0_fall * 1e12
let nor2_1_a_0_rise_ps = t_nor2_1_a_0_rise * 1e12
print nor2_1_a_0_fall_ps nor2_1_a_0_rise_ps
let nor2_1_b_0_fall_ps = t_nor2_1_b_0_fall * 1e12
let nor2_1_b_0_rise_ps = t_nor2_1_b_0_rise * 1e12
print nor2_1_b_0_fall_ps nor2_1_b_0_rise_ps
let inv_4_a_fall_ps = t_inv_4_a_fall * 1e12
let inv_4_a_rise_ps = t_inv_4_a_rise * 1e12
print inv_4_a_fall_ps inv_4_a_rise_ps
let a21oi_1_a1_10_fall_ps = t_a21oi_1_a1_10_fall * 1e12
let a21oi_1_a1_10_rise_ps = t_a21oi_1_a1_10_rise * 1e12
print a21oi_1_a1_10_fall_ps a21oi_1_a1_10_rise_ps
let a21oi_1_a2_10_fall_ps = t_a21oi_1_a2_10_fall * 1e12
let a21oi_1_a2_10_rise_ps = t_a21oi_1_a2_10_rise * 1e12
print a21oi_1_a2_10_fall_ps a21oi_1_a2_10_rise_ps
let a21oi_1_b1_00_fall_ps = t_a21oi_1_b1_00_fall * 1e12
let a21oi_1_b1_00_rise_ps = t_a21oi_1_b1_00_rise * 1e12
print a21oi_1_b1_00_fall_ps a21oi_1_b1_00_rise_ps
let a21oi_1_b1_01_fall_ps = t_a21oi_1_b1_01_fall * 1e12
let a21oi_1_b1_01_rise_ps = t_a21oi_1_b1_01_rise * 1e12
print a21oi_1_b1_01_fall_ps a21oi_1_b1_01_rise_ps
let a21oi_1_b1_10_fall_ps = t_a21oi_1_b1_10_fall * 1e12
let a21oi_1_b1_10_rise_ps = t_a21oi_1_b1_10_rise * 1e12
print a21oi_1_b1_10_fall_ps a21oi_1_b1_10_rise_ps

* ---------------------------------------------------------------- reference load
* Every arc again at the Liberty reference point (96.6 ps, 23.4 fF), printed
* beside the kit cells for the datasheets; no row binds these figures.
alterparam cl_invh_1_a = 23.4f
alterparam cl_invl_1_a = 23.4f
alterparam cl_nand2h_1_a_1 = 23.4f
alterparam cl_nand2h_1_b_1 = 23.4f
alterparam cl_nor2l_1_a_0 = 23.4f
alterparam cl_nor2l_1_b_0 = 23.4f
alterparam cl_invh_4_a = 23.4f
alterparam cl_invl_4_a = 23.4f
alterparam cl_a21oil_1_a1_10 = 23.4f
alterparam cl_a21oil_1_a2_10 = 23.4f
alterparam cl_a21oil_1_b1_00 = 23.4f
alterparam cl_a21oil_1_b1_01 = 23.4f
alterparam cl_a21oil_1_b1_10 = 23.4f
alterparam cl_a21oilc_1_a1_10 = 23.4f
alterparam cl_a21oilc_1_b1_00 = 23.4f
alterparam cl_a21oilc_1_b1_01 = 23.4f
alterparam cl_inv_1_a = 23.4f
alterparam cl_nand2_1_a_1 = 23.4f
alterparam cl_nand2_1_b_1 = 23.4f
alterparam cl_nor2_1_a_0 = 23.4f
alterparam cl_nor2_1_b_0 = 23.4f
alterparam cl_inv_4_a = 23.4f
alterparam cl_a21oi_1_a1_10 = 23.4f
alterparam cl_a21oi_1_a2_10 = 23.4f
alterparam cl_a21oi_1_b1_00 = 23.4f
alterparam cl_a21oi_1_b1_01 = 23.4f
alterparam cl_a21oi_1_b1_10 = 23.4f
reset
tran 1p 2.2n 0 1p
let half = v(vdd)[0] / 2
meas tran r_invh_1_a_fall trig v(a_invh_1_a) val=$&half rise=1 targ v(y_invh_1_a) val=$&half fall=1
meas tran r_invh_1_a_rise trig v(a_invh_1_a) val=$&half fall=1 targ v(y_invh_1_a) val=$&half rise=1
meas tran r_invl_1_a_fall trig v(a_invl_1_a) val=$&half rise=1 targ v(y_invl_1_a) val=$&half fall=1
meas tran r_invl_1_a_rise trig v(a_invl_1_a) val=$&half fall=1 targ v(y_invl_1_a) val=$&half rise=1
meas tran r_nand2h_1_a_1_fall trig v(a_nand2h_1_a_1) val=$&half rise=1 targ v(y_nand2h_1_a_1) val=$&half fall=1
meas tran r_nand2h_1_a_1_rise trig v(a_nand2h_1_a_1) val=$&half fall=1 targ v(y_nand2h_1_a_1) val=$&half rise=1
meas tran r_nand2h_1_b_1_fall trig v(a_nand2h_1_b_1) val=$&half rise=1 targ v(y_nand2h_1_b_1) val=$&half fall=1
meas tran r_nand2h_1_b_1_rise trig v(a_nand2h_1_b_1) val=$&half fall=1 targ v(y_nand2h_1_b_1) val=$&half rise=1
meas tran r_nor2l_1_a_0_fall trig v(a_nor2l_1_a_0) val=$&half rise=1 targ v(y_nor2l_1_a_0) val=$&half fall=1
meas tran r_nor2l_1_a_0_rise trig v(a_nor2l_1_a_0) val=$&half fall=1 targ v(y_nor2l_1_a_0) val=$&half rise=1
meas tran r_nor2l_1_b_0_fall trig v(a_nor2l_1_b_0) val=$&half rise=1 targ v(y_nor2l_1_b_0) val=$&half fall=1
meas tran r_nor2l_1_b_0_rise trig v(a_nor2l_1_b_0) val=$&half fall=1 targ v(y_nor2l_1_b_0) val=$&half rise=1
meas tran r_invh_4_a_fall trig v(a_invh_4_a) val=$&half rise=1 targ v(y_invh_4_a) val=$&half fall=1
meas tran r_invh_4_a_rise trig v(a_invh_4_a) val=$&half fall=1 targ v(y_invh_4_a) val=$&half rise=1
meas tran r_invl_4_a_fall trig v(a_invl_4_a) val=$&half rise=1 targ v(y_invl_4_a) val=$&half fall=1
meas tran r_invl_4_a_rise trig v(a_invl_4_a) val=$&half fall=1 targ v(y_invl_4_a) val=$&half rise=1
meas tran r_a21oil_1_a1_10_fall trig v(a_a21oil_1_a1_10) val=$&half rise=1 targ v(y_a21oil_1_a1_10) val=$&half fall=1
meas tran r_a21oil_1_a1_10_rise trig v(a_a21oil_1_a1_10) val=$&half fall=1 targ v(y_a21oil_1_a1_10) val=$&half rise=1
meas tran r_a21oil_1_a2_10_fall trig v(a_a21oil_1_a2_10) val=$&half rise=1 targ v(y_a21oil_1_a2_10) val=$&half fall=1
meas tran r_a21oil_1_a2_10_rise trig v(a_a21oil_1_a2_10) val=$&half fall=1 targ v(y_a21oil_1_a2_10) val=$&half rise=1
meas tran r_a21oil_1_b1_00_fall trig v(a_a21oil_1_b1_00) val=$&half rise=1 targ v(y_a21oil_1_b1_00) val=$&half fall=1
meas tran r_a21oil_1_b1_00_rise trig v(a_a21oil_1_b1_00) val=$&half fall=1 targ v(y_a21oil_1_b1_00) val=$&half rise=1
meas tran r_a21oil_1_b1_01_fall trig v(a_a21oil_1_b1_01) val=$&half rise=1 targ v(y_a21oil_1_b1_01) val=$&half fall=1
meas tran r_a21oil_1_b1_01_rise trig v(a_a21oil_1_b1_01) val=$&half fall=1 targ v(y_a21oil_1_b1_01) val=$&half rise=1
meas tran r_a21oil_1_b1_10_fall trig v(a_a21oil_1_b1_10) val=$&half rise=1 targ v(y_a21oil_1_b1_10) val=$&half fall=1
meas tran r_a21oil_1_b1_10_rise trig v(a_a21oil_1_b1_10) val=$&half fall=1 targ v(y_a21oil_1_b1_10) val=$&half rise=1
meas tran r_a21oilc_1_a1_10_fall trig v(a_a21oilc_1_a1_10) val=$&half rise=1 targ v(y_a21oilc_1_a1_10) val=$&half fall=1
meas tran r_a21oilc_1_a1_10_rise trig v(a_a21oilc_1_a1_10) val=$&half fall=1 targ v(y_a21oilc_1_a1_10) val=$&half rise=1
meas tran r_a21oilc_1_b1_00_fall trig v(a_a21oilc_1_b1_00) val=$&half rise=1 targ v(y_a21oilc_1_b1_00) val=$&half fall=1
meas tran r_a21oilc_1_b1_00_rise trig v(a_a21oilc_1_b1_00) val=$&half fall=1 targ v(y_a21oilc_1_b1_00) val=$&half rise=1
meas tran r_a21oilc_1_b1_01_fall trig v(a_a21oilc_1_b1_01) val=$&half rise=1 targ v(y_a21oilc_1_b1_01) val=$&half fall=1
meas tran r_a21oilc_1_b1_01_rise trig v(a_a21oilc_1_b1_01) val=$&half fall=1 targ v(y_a21oilc_1_b1_01) val=$&half rise=1
meas tran r_inv_1_a_fall trig v(a_inv_1_a) val=$&half rise=1 targ v(y_inv_1_a) val=$&half fall=1
meas tran r_inv_1_a_rise trig v(a_inv_1_a) val=$&half fall=1 targ v(y_inv_1_a) val=$&half rise=1
meas tran r_nand2_1_a_1_fall trig v(a_nand2_1_a_1) val=$&half rise=1 targ v(y_nand2_1_a_1) val=$&half fall=1
meas tran r_nand2_1_a_1_rise trig v(a_nand2_1_a_1) val=$&half fall=1 targ v(y_nand2_1_a_1) val=$&half rise=1
meas tran r_nand2_1_b_1_fall trig v(a_nand2_1_b_1) val=$&half rise=1 targ v(y_nand2_1_b_1) val=$&half fall=1
meas tran r_nand2_1_b_1_rise trig v(a_nand2_1_b_1) val=$&half fall=1 targ v(y_nand2_1_b_1) val=$&half rise=1
meas tran r_nor2_1_a_0_fall trig v(a_nor2_1_a_0) val=$&half rise=1 targ v(y_nor2_1_a_0) val=$&half fall=1
meas tran r_nor2_1_a_0_rise trig v(a_nor2_1_a_0) val=$&half fall=1 targ v(y_nor2_1_a_0) val=$&half rise=1
meas tran r_nor2_1_b_0_fall trig v(a_nor2_1_b_0) val=$&half rise=1 targ v(y_nor2_1_b_0) val=$&half fall=1
meas tran r_nor2_1_b_0_rise trig v(a_nor2_1_b_0) val=$&half fall=1 targ v(y_nor2_1_b_0) val=$&half rise=1
meas tran r_inv_4_a_fall trig v(a_inv_4_a) val=$&half rise=1 targ v(y_inv_4_a) val=$&half fall=1
meas tran r_inv_4_a_rise trig v(a_inv_4_a) val=$&half fall=1 targ v(y_inv_4_a) val=$&half rise=1
meas tran r_a21oi_1_a1_10_fall trig v(a_a21oi_1_a1_10) val=$&half rise=1 targ v(y_a21oi_1_a1_10) val=$&half fall=1
meas tran r_a21oi_1_a1_10_rise trig v(a_a21oi_1_a1_10) val=$&half fall=1 targ v(y_a21oi_1_a1_10) val=$&half rise=1
meas tran r_a21oi_1_a2_10_fall trig v(a_a21oi_1_a2_10) val=$&half rise=1 targ v(y_a21oi_1_a2_10) val=$&half fall=1
meas tran r_a21oi_1_a2_10_rise trig v(a_a21oi_1_a2_10) val=$&half fall=1 targ v(y_a21oi_1_a2_10) val=$&half rise=1
meas tran r_a21oi_1_b1_00_fall trig v(a_a21oi_1_b1_00) val=$&half rise=1 targ v(y_a21oi_1_b1_00) val=$&half fall=1
meas tran r_a21oi_1_b1_00_rise trig v(a_a21oi_1_b1_00) val=$&half fall=1 targ v(y_a21oi_1_b1_00) val=$&half rise=1
meas tran r_a21oi_1_b1_01_fall trig v(a_a21oi_1_b1_01) val=$&half rise=1 targ v(y_a21oi_1_b1_01) val=$&half fall=1
meas tran r_a21oi_1_b1_01_rise trig v(a_a21oi_1_b1_01) val=$&half fall=1 targ v(y_a21oi_1_b1_01) val=$&half rise=1
meas tran r_a21oi_1_b1_10_fall trig v(a_a21oi_1_b1_10) val=$&half rise=1 targ v(y_a21oi_1_b1_10) val=$&half fall=1
meas tran r_a21oi_1_b1_10_rise trig v(a_a21oi_1_b1_10) val=$&half fall=1 targ v(y_a21oi_1_b1_10) val=$&half rise=1

let invh_1_a_ref_fall_ps = r_invh_1_a_fall * 1e12
let invh_1_a_ref_rise_ps = r_invh_1_a_rise * 1e12
print invh_1_a_ref_fall_ps invh_1_a_ref_rise_ps
let invl_1_a_ref_fall_ps = r_invl_1_a_fall * 1e12
let invl_1_a_ref_rise_ps = r_invl_1_a_rise * 1e12
print invl_1_a_ref_fall_ps invl_1_a_ref_rise_ps
let nand2h_1_a_1_ref_fall_ps = r_nand2h_1_a_1_fall * 1e12
let nand2h_1_a_1_ref_rise_ps = r_nand2h_1_a_1_rise * 1e12
print nand2h_1_a_1_ref_fall_ps nand2h_1_a_1_ref_rise_ps
let nand2h_1_b_1_ref_fall_ps = r_nand2h_1_b_1_fall * 1e12
let nand2h_1_b_1_ref_rise_ps = r_nand2h_1_b_1_rise * 1e12
print nand2h_1_b_1_ref_fall_ps nand2h_1_b_1_ref_rise_ps
let nor2l_1_a_0_ref_fall_ps = r_nor2l_1_a_0_fall * 1e12
let nor2l_1_a_0_ref_rise_ps = r_nor2l_1_a_0_rise * 1e12
print nor2l_1_a_0_ref_fall_ps nor2l_1_a_0_ref_rise_ps
let nor2l_1_b_0_ref_fall_ps = r_nor2l_1_b_0_fall * 1e12
let nor2l_1_b_0_ref_rise_ps = r_nor2l_1_b_0_rise * 1e12
print nor2l_1_b_0_ref_fall_ps nor2l_1_b_0_ref_rise_ps
let invh_4_a_ref_fall_ps = r_invh_4_a_fall * 1e12
let invh_4_a_ref_rise_ps = r_invh_4_a_rise * 1e12
print invh_4_a_ref_fall_ps invh_4_a_ref_rise_ps
let invl_4_a_ref_fall_ps = r_invl_4_a_fall * 1e12
let invl_4_a_ref_rise_ps = r_invl_4_a_rise * 1e12
print invl_4_a_ref_fall_ps invl_4_a_ref_rise_ps
let a21oil_1_a1_10_ref_fall_ps = r_a21oil_1_a1_10_fall * 1e12
let a21oil_1_a1_10_ref_rise_ps = r_a21oil_1_a1_10_rise * 1e12
print a21oil_1_a1_10_ref_fall_ps a21oil_1_a1_10_ref_rise_ps
let a21oil_1_a2_10_ref_fall_ps = r_a21oil_1_a2_10_fall * 1e12
let a21oil_1_a2_10_ref_rise_ps = r_a21oil_1_a2_10_rise * 1e12
print a21oil_1_a2_10_ref_fall_ps a21oil_1_a2_10_ref_rise_ps
let a21oil_1_b1_00_ref_fall_ps = r_a21oil_1_b1_00_fall * 1e12
let a21oil_1_b1_00_ref_rise_ps = r_a21oil_1_b1_00_rise * 1e12
print a21oil_1_b1_00_ref_fall_ps a21oil_1_b1_00_ref_rise_ps
let a21oil_1_b1_01_ref_fall_ps = r_a21oil_1_b1_01_fall * 1e12
let a21oil_1_b1_01_ref_rise_ps = r_a21oil_1_b1_01_rise * 1e12
print a21oil_1_b1_01_ref_fall_ps a21oil_1_b1_01_ref_rise_ps
let a21oil_1_b1_10_ref_fall_ps = r_a21oil_1_b1_10_fall * 1e12
let a21oil_1_b1_10_ref_rise_ps = r_a21oil_1_b1_10_rise * 1e12
print a21oil_1_b1_10_ref_fall_ps a21oil_1_b1_10_ref_rise_ps
let a21oilc_1_a1_10_ref_fall_ps = r_a21oilc_1_a1_10_fall * 1e12
let a21oilc_1_a1_10_ref_rise_ps = r_a21oilc_1_a1_10_rise * 1e12
print a21oilc_1_a1_10_ref_fall_ps a21oilc_1_a1_10_ref_rise_ps
let a21oilc_1_b1_00_ref_fall_ps = r_a21oilc_1_b1_00_fall * 1e12
let a21oilc_1_b1_00_ref_rise_ps = r_a21oilc_1_b1_00_rise * 1e12
print a21oilc_1_b1_00_ref_fall_ps a21oilc_1_b1_00_ref_rise_ps
let a21oilc_1_b1_01_ref_fall_ps = r_a21oilc_1_b1_01_fall * 1e12
let a21oilc_1_b1_01_ref_rise_ps = r_a21oilc_1_b1_01_rise * 1e12
print a21oilc_1_b1_01_ref_fall_ps a21oilc_1_b1_01_ref_rise_ps
let inv_1_a_ref_fall_ps = r_inv_1_a_fall * 1e12
let inv_1_a_ref_rise_ps = r_inv_1_a_rise * 1e12
print inv_1_a_ref_fall_ps inv_1_a_ref_rise_ps
let nand2_1_a_1_ref_fall_ps = r_nand2_1_a_1_fall * 1e12
let nand2_1_a_1_ref_rise_ps = r_nand2_1_a_1_rise * 1e12
print nand2_1_a_1_ref_fall_ps nand2_1_a_1_ref_rise_ps
let nand2_1_b_1_ref_fall_ps = r_nand2_1_b_1_fall * 1e12
let nand2_1_b_1_ref_rise_ps = r_nand2_1_b_1_rise * 1e12
print nand2_1_b_1_ref_fall_ps nand2_1_b_1_ref_rise_ps
let nor2_1_a_0_ref_fall_ps = r_nor2_1_a_0_fall * 1e12
let nor2_1_a_0_ref_rise_ps = r_nor2_1_a_0_rise * 1e12
print nor2_1_a_0_ref_fall_ps nor2_1_a_0_ref_rise_ps
let nor2_1_b_0_ref_fall_ps = r_nor2_1_b_0_fall * 1e12
let nor2_1_b_0_ref_rise_ps = r_nor2_1_b_0_rise * 1e12
print nor2_1_b_0_ref_fall_ps nor2_1_b_0_ref_rise_ps
let inv_4_a_ref_fall_ps = r_inv_4_a_fall * 1e12
let inv_4_a_ref_rise_ps = r_inv_4_a_rise * 1e12
print inv_4_a_ref_fall_ps inv_4_a_ref_rise_ps
let a21oi_1_a1_10_ref_fall_ps = r_a21oi_1_a1_10_fall * 1e12
let a21oi_1_a1_10_ref_rise_ps = r_a21oi_1_a1_10_rise * 1e12
print a21oi_1_a1_10_ref_fall_ps a21oi_1_a1_10_ref_rise_ps
let a21oi_1_a2_10_ref_fall_ps = r_a21oi_1_a2_10_fall * 1e12
let a21oi_1_a2_10_ref_rise_ps = r_a21oi_1_a2_10_rise * 1e12
print a21oi_1_a2_10_ref_fall_ps a21oi_1_a2_10_ref_rise_ps
let a21oi_1_b1_00_ref_fall_ps = r_a21oi_1_b1_00_fall * 1e12
let a21oi_1_b1_00_ref_rise_ps = r_a21oi_1_b1_00_rise * 1e12
print a21oi_1_b1_00_ref_fall_ps a21oi_1_b1_00_ref_rise_ps
let a21oi_1_b1_01_ref_fall_ps = r_a21oi_1_b1_01_fall * 1e12
let a21oi_1_b1_01_ref_rise_ps = r_a21oi_1_b1_01_rise * 1e12
print a21oi_1_b1_01_ref_fall_ps a21oi_1_b1_01_ref_rise_ps
let a21oi_1_b1_10_ref_fall_ps = r_a21oi_1_b1_10_fall * 1e12
let a21oi_1_b1_10_ref_rise_ps = r_a21oi_1_b1_10_rise * 1e12
print a21oi_1_b1_10_ref_fall_ps a21oi_1_b1_10_ref_rise_ps
.endc
.end
