Tiskew supply current of every logic cell beside its nearest kit cell
* ============================================================================
* supply.sp   VDD peak, charge, dI/dt and leakage of each cell
* ============================================================================

* ---------------------------------------------------------------- input ramp
* A straight ramp between the rails with 96.6 ps from 20% to 80%, the Liberty
* reference slew, so the whole ramp takes 161 ps. The input rises at the start
* of the first window and falls at the start of the second, and each window
* runs 2 ns from the start of its ramp, which holds the edge and its settling
* at every corner. Every cell here inverts, so the output falls in the first
* window and rises in the second.
.param slew   = 96.6p
.param ramp   = {slew / 0.6}
.param up     = 100p
.param window = 2n
.param down   = {up + window}
.param stop   = {up + 2 * window}
.param skip   = 2p
.csparam up     = {up}
.csparam ramp   = {ramp}
.csparam window = {window}
.csparam stop   = {stop}
.csparam skip   = {skip}

* Gear integration, because the trapezoidal method makes the supply currents
* ring from one step to the next, which the slope would pick up.
.option method=gear

* ---------------------------------------------------------------- shared supply
* The load inverters and every side input held high take their supply here,
* so each cell's own source carries that cell alone.
VHOLD hold 0 {vdd}

* ============================================================================
* Edges: each cell on its own source, four sg13g2_inv_1 inputs as load
* ============================================================================
* The NAND and the NOR switch the input whose arc the tt Liberty gives the
* greater delay on both output edges at the reference point, in the one side
* state that lets it switch, which is the state that the characteriser's
* slowest-side-state rule takes: tiskew_nand2h_1 switches B with A high (B's
* NMOS sits next to VSS, so the node between the stacked NMOS follows it), and
* tiskew_nor2l_1 switches A with B low (A's PMOS sits next to VDD). Each kit
* cell takes the same arc as its Tiskew counterpart. tiskew_a21oil_1 and
* sg13g2_a21oi_1 switch A2 with A1 high and B1 low, their slowest arc by the
* same rule (A2's NMOS sits next to VSS). tiskew_a21oilc_1's A2 only enables
* and disables Y, so it switches A1 with A2 high and B1 low, its slowest
* combinational arc, and the kit cell keeps tiskew_a21oil_1's arc. The load
* inverters' outputs are left open.

* ---------------------------------------------------------------- invh_1
V_INVH_1     vdd_invh_1 0 {vdd}
VA_INVH_1    a_invh_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVH_1      y_invh_1 a_invh_1 vdd_invh_1 0 tiskew_invh_1
XLD_INVH_1_1 ld_invh_1_1 y_invh_1 hold 0 sg13g2_inv_1
XLD_INVH_1_2 ld_invh_1_2 y_invh_1 hold 0 sg13g2_inv_1
XLD_INVH_1_3 ld_invh_1_3 y_invh_1 hold 0 sg13g2_inv_1
XLD_INVH_1_4 ld_invh_1_4 y_invh_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- invl_1
V_INVL_1     vdd_invl_1 0 {vdd}
VA_INVL_1    a_invl_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVL_1      y_invl_1 a_invl_1 vdd_invl_1 0 tiskew_invl_1
XLD_INVL_1_1 ld_invl_1_1 y_invl_1 hold 0 sg13g2_inv_1
XLD_INVL_1_2 ld_invl_1_2 y_invl_1 hold 0 sg13g2_inv_1
XLD_INVL_1_3 ld_invl_1_3 y_invl_1 hold 0 sg13g2_inv_1
XLD_INVL_1_4 ld_invl_1_4 y_invl_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- nand2h_1, B with A high
V_NAND2H_1     vdd_nand2h_1 0 {vdd}
VA_NAND2H_1    a_nand2h_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNAND2H_1      y_nand2h_1 hold a_nand2h_1 vdd_nand2h_1 0 tiskew_nand2h_1
XLD_NAND2H_1_1 ld_nand2h_1_1 y_nand2h_1 hold 0 sg13g2_inv_1
XLD_NAND2H_1_2 ld_nand2h_1_2 y_nand2h_1 hold 0 sg13g2_inv_1
XLD_NAND2H_1_3 ld_nand2h_1_3 y_nand2h_1 hold 0 sg13g2_inv_1
XLD_NAND2H_1_4 ld_nand2h_1_4 y_nand2h_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- nor2l_1, A with B low
V_NOR2L_1     vdd_nor2l_1 0 {vdd}
VA_NOR2L_1    a_nor2l_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNOR2L_1      y_nor2l_1 a_nor2l_1 0 vdd_nor2l_1 0 tiskew_nor2l_1
XLD_NOR2L_1_1 ld_nor2l_1_1 y_nor2l_1 hold 0 sg13g2_inv_1
XLD_NOR2L_1_2 ld_nor2l_1_2 y_nor2l_1 hold 0 sg13g2_inv_1
XLD_NOR2L_1_3 ld_nor2l_1_3 y_nor2l_1 hold 0 sg13g2_inv_1
XLD_NOR2L_1_4 ld_nor2l_1_4 y_nor2l_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- invh_4
V_INVH_4     vdd_invh_4 0 {vdd}
VA_INVH_4    a_invh_4   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVH_4      y_invh_4 a_invh_4 vdd_invh_4 0 tiskew_invh_4
XLD_INVH_4_1 ld_invh_4_1 y_invh_4 hold 0 sg13g2_inv_1
XLD_INVH_4_2 ld_invh_4_2 y_invh_4 hold 0 sg13g2_inv_1
XLD_INVH_4_3 ld_invh_4_3 y_invh_4 hold 0 sg13g2_inv_1
XLD_INVH_4_4 ld_invh_4_4 y_invh_4 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- invl_4
V_INVL_4     vdd_invl_4 0 {vdd}
VA_INVL_4    a_invl_4   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVL_4      y_invl_4 a_invl_4 vdd_invl_4 0 tiskew_invl_4
XLD_INVL_4_1 ld_invl_4_1 y_invl_4 hold 0 sg13g2_inv_1
XLD_INVL_4_2 ld_invl_4_2 y_invl_4 hold 0 sg13g2_inv_1
XLD_INVL_4_3 ld_invl_4_3 y_invl_4 hold 0 sg13g2_inv_1
XLD_INVL_4_4 ld_invl_4_4 y_invl_4 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- a21oil_1, A2 with A1 high and B1 low
V_A21OIL_1     vdd_a21oil_1 0 {vdd}
VA_A21OIL_1    a_a21oil_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OIL_1      y_a21oil_1 hold a_a21oil_1 0 vdd_a21oil_1 0 tiskew_a21oil_1
XLD_A21OIL_1_1 ld_a21oil_1_1 y_a21oil_1 hold 0 sg13g2_inv_1
XLD_A21OIL_1_2 ld_a21oil_1_2 y_a21oil_1 hold 0 sg13g2_inv_1
XLD_A21OIL_1_3 ld_a21oil_1_3 y_a21oil_1 hold 0 sg13g2_inv_1
XLD_A21OIL_1_4 ld_a21oil_1_4 y_a21oil_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- a21oilc_1, A1 with A2 high and B1 low
V_A21OILC_1     vdd_a21oilc_1 0 {vdd}
VA_A21OILC_1    a_a21oilc_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OILC_1      y_a21oilc_1 a_a21oilc_1 hold 0 vdd_a21oilc_1 0 tiskew_a21oilc_1
XLD_A21OILC_1_1 ld_a21oilc_1_1 y_a21oilc_1 hold 0 sg13g2_inv_1
XLD_A21OILC_1_2 ld_a21oilc_1_2 y_a21oilc_1 hold 0 sg13g2_inv_1
XLD_A21OILC_1_3 ld_a21oilc_1_3 y_a21oilc_1 hold 0 sg13g2_inv_1
XLD_A21OILC_1_4 ld_a21oilc_1_4 y_a21oilc_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- inv_1
V_INV_1     vdd_inv_1 0 {vdd}
VA_INV_1    a_inv_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINV_1      y_inv_1 a_inv_1 vdd_inv_1 0 sg13g2_inv_1
XLD_INV_1_1 ld_inv_1_1 y_inv_1 hold 0 sg13g2_inv_1
XLD_INV_1_2 ld_inv_1_2 y_inv_1 hold 0 sg13g2_inv_1
XLD_INV_1_3 ld_inv_1_3 y_inv_1 hold 0 sg13g2_inv_1
XLD_INV_1_4 ld_inv_1_4 y_inv_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- nand2_1, B with A high
V_NAND2_1     vdd_nand2_1 0 {vdd}
VA_NAND2_1    a_nand2_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNAND2_1      y_nand2_1 hold a_nand2_1 vdd_nand2_1 0 sg13g2_nand2_1
XLD_NAND2_1_1 ld_nand2_1_1 y_nand2_1 hold 0 sg13g2_inv_1
XLD_NAND2_1_2 ld_nand2_1_2 y_nand2_1 hold 0 sg13g2_inv_1
XLD_NAND2_1_3 ld_nand2_1_3 y_nand2_1 hold 0 sg13g2_inv_1
XLD_NAND2_1_4 ld_nand2_1_4 y_nand2_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- nor2_1, A with B low
V_NOR2_1     vdd_nor2_1 0 {vdd}
VA_NOR2_1    a_nor2_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XNOR2_1      y_nor2_1 a_nor2_1 0 vdd_nor2_1 0 sg13g2_nor2_1
XLD_NOR2_1_1 ld_nor2_1_1 y_nor2_1 hold 0 sg13g2_inv_1
XLD_NOR2_1_2 ld_nor2_1_2 y_nor2_1 hold 0 sg13g2_inv_1
XLD_NOR2_1_3 ld_nor2_1_3 y_nor2_1 hold 0 sg13g2_inv_1
XLD_NOR2_1_4 ld_nor2_1_4 y_nor2_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- inv_4
V_INV_4     vdd_inv_4 0 {vdd}
VA_INV_4    a_inv_4   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINV_4      y_inv_4 a_inv_4 vdd_inv_4 0 sg13g2_inv_4
XLD_INV_4_1 ld_inv_4_1 y_inv_4 hold 0 sg13g2_inv_1
XLD_INV_4_2 ld_inv_4_2 y_inv_4 hold 0 sg13g2_inv_1
XLD_INV_4_3 ld_inv_4_3 y_inv_4 hold 0 sg13g2_inv_1
XLD_INV_4_4 ld_inv_4_4 y_inv_4 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- a21oi_1, A2 with A1 high and B1 low
V_A21OI_1     vdd_a21oi_1 0 {vdd}
VA_A21OI_1    a_a21oi_1   0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XA21OI_1      y_a21oi_1 hold a_a21oi_1 0 vdd_a21oi_1 0 sg13g2_a21oi_1
XLD_A21OI_1_1 ld_a21oi_1_1 y_a21oi_1 hold 0 sg13g2_inv_1
XLD_A21OI_1_2 ld_a21oi_1_2 y_a21oi_1 hold 0 sg13g2_inv_1
XLD_A21OI_1_3 ld_a21oi_1_3 y_a21oi_1 hold 0 sg13g2_inv_1
XLD_A21OI_1_4 ld_a21oi_1_4 y_a21oi_1 hold 0 sg13g2_inv_1

* ============================================================================
* Leakage: each cell in every input state, inputs held high on their own source
* ============================================================================
* Outputs are left open, as in the characteriser's leakage states, and the
* figure counts the current drawn from VDD and through the inputs held high.
* States are named by the input levels in port order (A, then B, or A1, A2,
* then B1). In state 100 nothing drives the output of tiskew_a21oilc_1, which
* settles where the leakage of its two networks balances.

* ---------------------------------------------------------------- invh_1
VK_INVH_1_0  kvdd_invh_1_0 0 {vdd}
XK_INVH_1_0  ky_invh_1_0 0 kvdd_invh_1_0 0 tiskew_invh_1
VK_INVH_1_1  kvdd_invh_1_1 0 {vdd}
VKH_INVH_1_1 kh_invh_1_1   0 {vdd}
XK_INVH_1_1  ky_invh_1_1 kh_invh_1_1 kvdd_invh_1_1 0 tiskew_invh_1

* ---------------------------------------------------------------- invl_1
VK_INVL_1_0  kvdd_invl_1_0 0 {vdd}
XK_INVL_1_0  ky_invl_1_0 0 kvdd_invl_1_0 0 tiskew_invl_1
VK_INVL_1_1  kvdd_invl_1_1 0 {vdd}
VKH_INVL_1_1 kh_invl_1_1   0 {vdd}
XK_INVL_1_1  ky_invl_1_1 kh_invl_1_1 kvdd_invl_1_1 0 tiskew_invl_1

* ---------------------------------------------------------------- nand2h_1
VK_NAND2H_1_00  kvdd_nand2h_1_00 0 {vdd}
XK_NAND2H_1_00  ky_nand2h_1_00 0 0 kvdd_nand2h_1_00 0 tiskew_nand2h_1
VK_NAND2H_1_01  kvdd_nand2h_1_01 0 {vdd}
VKH_NAND2H_1_01 kh_nand2h_1_01   0 {vdd}
XK_NAND2H_1_01  ky_nand2h_1_01 0 kh_nand2h_1_01 kvdd_nand2h_1_01 0 tiskew_nand2h_1
VK_NAND2H_1_10  kvdd_nand2h_1_10 0 {vdd}
VKH_NAND2H_1_10 kh_nand2h_1_10   0 {vdd}
XK_NAND2H_1_10  ky_nand2h_1_10 kh_nand2h_1_10 0 kvdd_nand2h_1_10 0 tiskew_nand2h_1
VK_NAND2H_1_11  kvdd_nand2h_1_11 0 {vdd}
VKH_NAND2H_1_11 kh_nand2h_1_11   0 {vdd}
XK_NAND2H_1_11  ky_nand2h_1_11 kh_nand2h_1_11 kh_nand2h_1_11 kvdd_nand2h_1_11 0 tiskew_nand2h_1

* ---------------------------------------------------------------- nor2l_1
VK_NOR2L_1_00  kvdd_nor2l_1_00 0 {vdd}
XK_NOR2L_1_00  ky_nor2l_1_00 0 0 kvdd_nor2l_1_00 0 tiskew_nor2l_1
VK_NOR2L_1_01  kvdd_nor2l_1_01 0 {vdd}
VKH_NOR2L_1_01 kh_nor2l_1_01   0 {vdd}
XK_NOR2L_1_01  ky_nor2l_1_01 0 kh_nor2l_1_01 kvdd_nor2l_1_01 0 tiskew_nor2l_1
VK_NOR2L_1_10  kvdd_nor2l_1_10 0 {vdd}
VKH_NOR2L_1_10 kh_nor2l_1_10   0 {vdd}
XK_NOR2L_1_10  ky_nor2l_1_10 kh_nor2l_1_10 0 kvdd_nor2l_1_10 0 tiskew_nor2l_1
VK_NOR2L_1_11  kvdd_nor2l_1_11 0 {vdd}
VKH_NOR2L_1_11 kh_nor2l_1_11   0 {vdd}
XK_NOR2L_1_11  ky_nor2l_1_11 kh_nor2l_1_11 kh_nor2l_1_11 kvdd_nor2l_1_11 0 tiskew_nor2l_1

* ---------------------------------------------------------------- invh_4
VK_INVH_4_0  kvdd_invh_4_0 0 {vdd}
XK_INVH_4_0  ky_invh_4_0 0 kvdd_invh_4_0 0 tiskew_invh_4
VK_INVH_4_1  kvdd_invh_4_1 0 {vdd}
VKH_INVH_4_1 kh_invh_4_1   0 {vdd}
XK_INVH_4_1  ky_invh_4_1 kh_invh_4_1 kvdd_invh_4_1 0 tiskew_invh_4

* ---------------------------------------------------------------- invl_4
VK_INVL_4_0  kvdd_invl_4_0 0 {vdd}
XK_INVL_4_0  ky_invl_4_0 0 kvdd_invl_4_0 0 tiskew_invl_4
VK_INVL_4_1  kvdd_invl_4_1 0 {vdd}
VKH_INVL_4_1 kh_invl_4_1   0 {vdd}
XK_INVL_4_1  ky_invl_4_1 kh_invl_4_1 kvdd_invl_4_1 0 tiskew_invl_4

* ---------------------------------------------------------------- a21oil_1
VK_A21OIL_1_000  kvdd_a21oil_1_000 0 {vdd}
XK_A21OIL_1_000  ky_a21oil_1_000 0 0 0 kvdd_a21oil_1_000 0 tiskew_a21oil_1
VK_A21OIL_1_001  kvdd_a21oil_1_001 0 {vdd}
VKH_A21OIL_1_001 kh_a21oil_1_001   0 {vdd}
XK_A21OIL_1_001  ky_a21oil_1_001 0 0 kh_a21oil_1_001 kvdd_a21oil_1_001 0 tiskew_a21oil_1
VK_A21OIL_1_010  kvdd_a21oil_1_010 0 {vdd}
VKH_A21OIL_1_010 kh_a21oil_1_010   0 {vdd}
XK_A21OIL_1_010  ky_a21oil_1_010 0 kh_a21oil_1_010 0 kvdd_a21oil_1_010 0 tiskew_a21oil_1
VK_A21OIL_1_011  kvdd_a21oil_1_011 0 {vdd}
VKH_A21OIL_1_011 kh_a21oil_1_011   0 {vdd}
XK_A21OIL_1_011  ky_a21oil_1_011 0 kh_a21oil_1_011 kh_a21oil_1_011 kvdd_a21oil_1_011 0 tiskew_a21oil_1
VK_A21OIL_1_100  kvdd_a21oil_1_100 0 {vdd}
VKH_A21OIL_1_100 kh_a21oil_1_100   0 {vdd}
XK_A21OIL_1_100  ky_a21oil_1_100 kh_a21oil_1_100 0 0 kvdd_a21oil_1_100 0 tiskew_a21oil_1
VK_A21OIL_1_101  kvdd_a21oil_1_101 0 {vdd}
VKH_A21OIL_1_101 kh_a21oil_1_101   0 {vdd}
XK_A21OIL_1_101  ky_a21oil_1_101 kh_a21oil_1_101 0 kh_a21oil_1_101 kvdd_a21oil_1_101 0 tiskew_a21oil_1
VK_A21OIL_1_110  kvdd_a21oil_1_110 0 {vdd}
VKH_A21OIL_1_110 kh_a21oil_1_110   0 {vdd}
XK_A21OIL_1_110  ky_a21oil_1_110 kh_a21oil_1_110 kh_a21oil_1_110 0 kvdd_a21oil_1_110 0 tiskew_a21oil_1
VK_A21OIL_1_111  kvdd_a21oil_1_111 0 {vdd}
VKH_A21OIL_1_111 kh_a21oil_1_111   0 {vdd}
XK_A21OIL_1_111  ky_a21oil_1_111 kh_a21oil_1_111 kh_a21oil_1_111 kh_a21oil_1_111 kvdd_a21oil_1_111 0 tiskew_a21oil_1

* ---------------------------------------------------------------- a21oilc_1
VK_A21OILC_1_000  kvdd_a21oilc_1_000 0 {vdd}
XK_A21OILC_1_000  ky_a21oilc_1_000 0 0 0 kvdd_a21oilc_1_000 0 tiskew_a21oilc_1
VK_A21OILC_1_001  kvdd_a21oilc_1_001 0 {vdd}
VKH_A21OILC_1_001 kh_a21oilc_1_001   0 {vdd}
XK_A21OILC_1_001  ky_a21oilc_1_001 0 0 kh_a21oilc_1_001 kvdd_a21oilc_1_001 0 tiskew_a21oilc_1
VK_A21OILC_1_010  kvdd_a21oilc_1_010 0 {vdd}
VKH_A21OILC_1_010 kh_a21oilc_1_010   0 {vdd}
XK_A21OILC_1_010  ky_a21oilc_1_010 0 kh_a21oilc_1_010 0 kvdd_a21oilc_1_010 0 tiskew_a21oilc_1
VK_A21OILC_1_011  kvdd_a21oilc_1_011 0 {vdd}
VKH_A21OILC_1_011 kh_a21oilc_1_011   0 {vdd}
XK_A21OILC_1_011  ky_a21oilc_1_011 0 kh_a21oilc_1_011 kh_a21oilc_1_011 kvdd_a21oilc_1_011 0 tiskew_a21oilc_1
VK_A21OILC_1_100  kvdd_a21oilc_1_100 0 {vdd}
VKH_A21OILC_1_100 kh_a21oilc_1_100   0 {vdd}
XK_A21OILC_1_100  ky_a21oilc_1_100 kh_a21oilc_1_100 0 0 kvdd_a21oilc_1_100 0 tiskew_a21oilc_1
VK_A21OILC_1_101  kvdd_a21oilc_1_101 0 {vdd}
VKH_A21OILC_1_101 kh_a21oilc_1_101   0 {vdd}
XK_A21OILC_1_101  ky_a21oilc_1_101 kh_a21oilc_1_101 0 kh_a21oilc_1_101 kvdd_a21oilc_1_101 0 tiskew_a21oilc_1
VK_A21OILC_1_110  kvdd_a21oilc_1_110 0 {vdd}
VKH_A21OILC_1_110 kh_a21oilc_1_110   0 {vdd}
XK_A21OILC_1_110  ky_a21oilc_1_110 kh_a21oilc_1_110 kh_a21oilc_1_110 0 kvdd_a21oilc_1_110 0 tiskew_a21oilc_1
VK_A21OILC_1_111  kvdd_a21oilc_1_111 0 {vdd}
VKH_A21OILC_1_111 kh_a21oilc_1_111   0 {vdd}
XK_A21OILC_1_111  ky_a21oilc_1_111 kh_a21oilc_1_111 kh_a21oilc_1_111 kh_a21oilc_1_111 kvdd_a21oilc_1_111 0 tiskew_a21oilc_1

* ---------------------------------------------------------------- inv_1
VK_INV_1_0  kvdd_inv_1_0 0 {vdd}
XK_INV_1_0  ky_inv_1_0 0 kvdd_inv_1_0 0 sg13g2_inv_1
VK_INV_1_1  kvdd_inv_1_1 0 {vdd}
VKH_INV_1_1 kh_inv_1_1   0 {vdd}
XK_INV_1_1  ky_inv_1_1 kh_inv_1_1 kvdd_inv_1_1 0 sg13g2_inv_1

* ---------------------------------------------------------------- nand2_1
VK_NAND2_1_00  kvdd_nand2_1_00 0 {vdd}
XK_NAND2_1_00  ky_nand2_1_00 0 0 kvdd_nand2_1_00 0 sg13g2_nand2_1
VK_NAND2_1_01  kvdd_nand2_1_01 0 {vdd}
VKH_NAND2_1_01 kh_nand2_1_01   0 {vdd}
XK_NAND2_1_01  ky_nand2_1_01 0 kh_nand2_1_01 kvdd_nand2_1_01 0 sg13g2_nand2_1
VK_NAND2_1_10  kvdd_nand2_1_10 0 {vdd}
VKH_NAND2_1_10 kh_nand2_1_10   0 {vdd}
XK_NAND2_1_10  ky_nand2_1_10 kh_nand2_1_10 0 kvdd_nand2_1_10 0 sg13g2_nand2_1
VK_NAND2_1_11  kvdd_nand2_1_11 0 {vdd}
VKH_NAND2_1_11 kh_nand2_1_11   0 {vdd}
XK_NAND2_1_11  ky_nand2_1_11 kh_nand2_1_11 kh_nand2_1_11 kvdd_nand2_1_11 0 sg13g2_nand2_1

* ---------------------------------------------------------------- nor2_1
VK_NOR2_1_00  kvdd_nor2_1_00 0 {vdd}
XK_NOR2_1_00  ky_nor2_1_00 0 0 kvdd_nor2_1_00 0 sg13g2_nor2_1
VK_NOR2_1_01  kvdd_nor2_1_01 0 {vdd}
VKH_NOR2_1_01 kh_nor2_1_01   0 {vdd}
XK_NOR2_1_01  ky_nor2_1_01 0 kh_nor2_1_01 kvdd_nor2_1_01 0 sg13g2_nor2_1
VK_NOR2_1_10  kvdd_nor2_1_10 0 {vdd}
VKH_NOR2_1_10 kh_nor2_1_10   0 {vdd}
XK_NOR2_1_10  ky_nor2_1_10 kh_nor2_1_10 0 kvdd_nor2_1_10 0 sg13g2_nor2_1
VK_NOR2_1_11  kvdd_nor2_1_11 0 {vdd}
VKH_NOR2_1_11 kh_nor2_1_11   0 {vdd}
XK_NOR2_1_11  ky_nor2_1_11 kh_nor2_1_11 kh_nor2_1_11 kvdd_nor2_1_11 0 sg13g2_nor2_1

* ---------------------------------------------------------------- inv_4
VK_INV_4_0  kvdd_inv_4_0 0 {vdd}
XK_INV_4_0  ky_inv_4_0 0 kvdd_inv_4_0 0 sg13g2_inv_4
VK_INV_4_1  kvdd_inv_4_1 0 {vdd}
VKH_INV_4_1 kh_inv_4_1   0 {vdd}
XK_INV_4_1  ky_inv_4_1 kh_inv_4_1 kvdd_inv_4_1 0 sg13g2_inv_4

* ---------------------------------------------------------------- a21oi_1
VK_A21OI_1_000  kvdd_a21oi_1_000 0 {vdd}
XK_A21OI_1_000  ky_a21oi_1_000 0 0 0 kvdd_a21oi_1_000 0 sg13g2_a21oi_1
VK_A21OI_1_001  kvdd_a21oi_1_001 0 {vdd}
VKH_A21OI_1_001 kh_a21oi_1_001   0 {vdd}
XK_A21OI_1_001  ky_a21oi_1_001 0 0 kh_a21oi_1_001 kvdd_a21oi_1_001 0 sg13g2_a21oi_1
VK_A21OI_1_010  kvdd_a21oi_1_010 0 {vdd}
VKH_A21OI_1_010 kh_a21oi_1_010   0 {vdd}
XK_A21OI_1_010  ky_a21oi_1_010 0 kh_a21oi_1_010 0 kvdd_a21oi_1_010 0 sg13g2_a21oi_1
VK_A21OI_1_011  kvdd_a21oi_1_011 0 {vdd}
VKH_A21OI_1_011 kh_a21oi_1_011   0 {vdd}
XK_A21OI_1_011  ky_a21oi_1_011 0 kh_a21oi_1_011 kh_a21oi_1_011 kvdd_a21oi_1_011 0 sg13g2_a21oi_1
VK_A21OI_1_100  kvdd_a21oi_1_100 0 {vdd}
VKH_A21OI_1_100 kh_a21oi_1_100   0 {vdd}
XK_A21OI_1_100  ky_a21oi_1_100 kh_a21oi_1_100 0 0 kvdd_a21oi_1_100 0 sg13g2_a21oi_1
VK_A21OI_1_101  kvdd_a21oi_1_101 0 {vdd}
VKH_A21OI_1_101 kh_a21oi_1_101   0 {vdd}
XK_A21OI_1_101  ky_a21oi_1_101 kh_a21oi_1_101 0 kh_a21oi_1_101 kvdd_a21oi_1_101 0 sg13g2_a21oi_1
VK_A21OI_1_110  kvdd_a21oi_1_110 0 {vdd}
VKH_A21OI_1_110 kh_a21oi_1_110   0 {vdd}
XK_A21OI_1_110  ky_a21oi_1_110 kh_a21oi_1_110 kh_a21oi_1_110 0 kvdd_a21oi_1_110 0 sg13g2_a21oi_1
VK_A21OI_1_111  kvdd_a21oi_1_111 0 {vdd}
VKH_A21OI_1_111 kh_a21oi_1_111   0 {vdd}
XK_A21OI_1_111  ky_a21oi_1_111 kh_a21oi_1_111 kh_a21oi_1_111 kh_a21oi_1_111 kvdd_a21oi_1_111 0 sg13g2_a21oi_1

.control
set num_threads=1

* ---------------------------------------------------------------- leakage
op
* invh_1
let invh_1_leak_0_na = 1e9 * (-i(vk_invh_1_0))
print invh_1_leak_0_na
let invh_1_leak_1_na = 1e9 * (-i(vk_invh_1_1) - i(vkh_invh_1_1))
print invh_1_leak_1_na
* invl_1
let invl_1_leak_0_na = 1e9 * (-i(vk_invl_1_0))
print invl_1_leak_0_na
let invl_1_leak_1_na = 1e9 * (-i(vk_invl_1_1) - i(vkh_invl_1_1))
print invl_1_leak_1_na
* nand2h_1
let nand2h_1_leak_00_na = 1e9 * (-i(vk_nand2h_1_00))
print nand2h_1_leak_00_na
let nand2h_1_leak_01_na = 1e9 * (-i(vk_nand2h_1_01) - i(vkh_nand2h_1_01))
print nand2h_1_leak_01_na
let nand2h_1_leak_10_na = 1e9 * (-i(vk_nand2h_1_10) - i(vkh_nand2h_1_10))
print nand2h_1_leak_10_na
let nand2h_1_leak_11_na = 1e9 * (-i(vk_nand2h_1_11) - i(vkh_nand2h_1_11))
print nand2h_1_leak_11_na
* nor2l_1
let nor2l_1_leak_00_na = 1e9 * (-i(vk_nor2l_1_00))
print nor2l_1_leak_00_na
let nor2l_1_leak_01_na = 1e9 * (-i(vk_nor2l_1_01) - i(vkh_nor2l_1_01))
print nor2l_1_leak_01_na
let nor2l_1_leak_10_na = 1e9 * (-i(vk_nor2l_1_10) - i(vkh_nor2l_1_10))
print nor2l_1_leak_10_na
let nor2l_1_leak_11_na = 1e9 * (-i(vk_nor2l_1_11) - i(vkh_nor2l_1_11))
print nor2l_1_leak_11_na
* invh_4
let invh_4_leak_0_na = 1e9 * (-i(vk_invh_4_0))
print invh_4_leak_0_na
let invh_4_leak_1_na = 1e9 * (-i(vk_invh_4_1) - i(vkh_invh_4_1))
print invh_4_leak_1_na
* invl_4
let invl_4_leak_0_na = 1e9 * (-i(vk_invl_4_0))
print invl_4_leak_0_na
let invl_4_leak_1_na = 1e9 * (-i(vk_invl_4_1) - i(vkh_invl_4_1))
print invl_4_leak_1_na
* a21oil_1
let a21oil_1_leak_000_na = 1e9 * (-i(vk_a21oil_1_000))
print a21oil_1_leak_000_na
let a21oil_1_leak_001_na = 1e9 * (-i(vk_a21oil_1_001) - i(vkh_a21oil_1_001))
print a21oil_1_leak_001_na
let a21oil_1_leak_010_na = 1e9 * (-i(vk_a21oil_1_010) - i(vkh_a21oil_1_010))
print a21oil_1_leak_010_na
let a21oil_1_leak_011_na = 1e9 * (-i(vk_a21oil_1_011) - i(vkh_a21oil_1_011))
print a21oil_1_leak_011_na
let a21oil_1_leak_100_na = 1e9 * (-i(vk_a21oil_1_100) - i(vkh_a21oil_1_100))
print a21oil_1_leak_100_na
let a21oil_1_leak_101_na = 1e9 * (-i(vk_a21oil_1_101) - i(vkh_a21oil_1_101))
print a21oil_1_leak_101_na
let a21oil_1_leak_110_na = 1e9 * (-i(vk_a21oil_1_110) - i(vkh_a21oil_1_110))
print a21oil_1_leak_110_na
let a21oil_1_leak_111_na = 1e9 * (-i(vk_a21oil_1_111) - i(vkh_a21oil_1_111))
print a21oil_1_leak_111_na
* a21oilc_1
let a21oilc_1_leak_000_na = 1e9 * (-i(vk_a21oilc_1_000))
print a21oilc_1_leak_000_na
let a21oilc_1_leak_001_na = 1e9 * (-i(vk_a21oilc_1_001) - i(vkh_a21oilc_1_001))
print a21oilc_1_leak_001_na
let a21oilc_1_leak_010_na = 1e9 * (-i(vk_a21oilc_1_010) - i(vkh_a21oilc_1_010))
print a21oilc_1_leak_010_na
let a21oilc_1_leak_011_na = 1e9 * (-i(vk_a21oilc_1_011) - i(vkh_a21oilc_1_011))
print a21oilc_1_leak_011_na
let a21oilc_1_leak_100_na = 1e9 * (-i(vk_a21oilc_1_100) - i(vkh_a21oilc_1_100))
print a21oilc_1_leak_100_na
let a21oilc_1_leak_101_na = 1e9 * (-i(vk_a21oilc_1_101) - i(vkh_a21oilc_1_101))
print a21oilc_1_leak_101_na
let a21oilc_1_leak_110_na = 1e9 * (-i(vk_a21oilc_1_110) - i(vkh_a21oilc_1_110))
print a21oilc_1_leak_110_na
let a21oilc_1_leak_111_na = 1e9 * (-i(vk_a21oilc_1_111) - i(vkh_a21oilc_1_111))
print a21oilc_1_leak_111_na
* inv_1
let inv_1_leak_0_na = 1e9 * (-i(vk_inv_1_0))
print inv_1_leak_0_na
let inv_1_leak_1_na = 1e9 * (-i(vk_inv_1_1) - i(vkh_inv_1_1))
print inv_1_leak_1_na
* nand2_1
let nand2_1_leak_00_na = 1e9 * (-i(vk_nand2_1_00))
print nand2_1_leak_00_na
let nand2_1_leak_01_na = 1e9 * (-i(vk_nand2_1_01) - i(vkh_nand2_1_01))
print nand2_1_leak_01_na
let nand2_1_leak_10_na = 1e9 * (-i(vk_nand2_1_10) - i(vkh_nand2_1_10))
print nand2_1_leak_10_na
let nand2_1_leak_11_na = 1e9 * (-i(vk_nand2_1_11) - i(vkh_nand2_1_11))
print nand2_1_leak_11_na
* nor2_1
let nor2_1_leak_00_na = 1e9 * (-i(vk_nor2_1_00))
print nor2_1_leak_00_na
let nor2_1_leak_01_na = 1e9 * (-i(vk_nor2_1_01) - i(vkh_nor2_1_01))
print nor2_1_leak_01_na
let nor2_1_leak_10_na = 1e9 * (-i(vk_nor2_1_10) - i(vkh_nor2_1_10))
print nor2_1_leak_10_na
let nor2_1_leak_11_na = 1e9 * (-i(vk_nor2_1_11) - i(vkh_nor2_1_11))
print nor2_1_leak_11_na
* inv_4
let inv_4_leak_0_na = 1e9 * (-i(vk_inv_4_0))
print inv_4_leak_0_na
let inv_4_leak_1_na = 1e9 * (-i(vk_inv_4_1) - i(vkh_inv_4_1))
print inv_4_leak_1_na
* a21oi_1
let a21oi_1_leak_000_na = 1e9 * (-i(vk_a21oi_1_000))
print a21oi_1_leak_000_na
let a21oi_1_leak_001_na = 1e9 * (-i(vk_a21oi_1_001) - i(vkh_a21oi_1_001))
print a21oi_1_leak_001_na
let a21oi_1_leak_010_na = 1e9 * (-i(vk_a21oi_1_010) - i(vkh_a21oi_1_010))
print a21oi_1_leak_010_na
let a21oi_1_leak_011_na = 1e9 * (-i(vk_a21oi_1_011) - i(vkh_a21oi_1_011))
print a21oi_1_leak_011_na
let a21oi_1_leak_100_na = 1e9 * (-i(vk_a21oi_1_100) - i(vkh_a21oi_1_100))
print a21oi_1_leak_100_na
let a21oi_1_leak_101_na = 1e9 * (-i(vk_a21oi_1_101) - i(vkh_a21oi_1_101))
print a21oi_1_leak_101_na
let a21oi_1_leak_110_na = 1e9 * (-i(vk_a21oi_1_110) - i(vkh_a21oi_1_110))
print a21oi_1_leak_110_na
let a21oi_1_leak_111_na = 1e9 * (-i(vk_a21oi_1_111) - i(vkh_a21oi_1_111))
print a21oi_1_leak_111_na
destroy all

* ---------------------------------------------------------------- edges
* Charge is taken on the current drawn from each cell's source over the whole
* window, on steps of at most 1 ps. The ideal ramp's corners step the part of
* that current that couples from the input to VDD, which no real edge does.
* The integrator overshoots the step for a picosecond or so, and a slope
* across it reads tens of mA/ns. The peak therefore leaves out the 2 ps after
* each corner, the slope leaves out 2 ps either side of each corner, and each
* takes the greater of the two ranges that remain in its window. The output
* level at each window's end is printed for benches/supply_post.py, which
* fails an unsettled edge.
tran 1p $&stop 0 1p
let fall_start = up
let rise_start = up + window
let rise_end   = up + 2 * window
let fall_ramp_from  = fall_start + skip
let fall_ramp_end   = fall_start + ramp
let fall_ramp_to    = fall_start + ramp - skip
let fall_after_from = fall_start + ramp + skip
let fall_after_to   = rise_start - skip
let rise_ramp_from  = rise_start + skip
let rise_ramp_end   = rise_start + ramp
let rise_ramp_to    = rise_start + ramp - skip
let rise_after_from = rise_start + ramp + skip
foreach cell invh_1 invl_1 nand2h_1 nor2l_1 invh_4 invl_4 a21oil_1 a21oilc_1 inv_1 nand2_1 nor2_1 inv_4 a21oi_1
  let drawn = -i(v_{$cell})
  let slope = abs(deriv(drawn)) * 1e-6
  let level = 100 * v(y_{$cell}) / v(vdd_{$cell})
  meas tran {$cell}_fall_ramp_top    max drawn from=$&fall_ramp_from to=$&fall_ramp_end
  meas tran {$cell}_fall_after_top   max drawn from=$&fall_after_from to=$&rise_start
  meas tran {$cell}_rise_ramp_top    max drawn from=$&rise_ramp_from to=$&rise_ramp_end
  meas tran {$cell}_rise_after_top   max drawn from=$&rise_after_from to=$&rise_end
  meas tran {$cell}_fall_q           integ drawn from=$&fall_start to=$&rise_start
  meas tran {$cell}_rise_q           integ drawn from=$&rise_start to=$&rise_end
  meas tran {$cell}_fall_ramp_steep  max slope from=$&fall_ramp_from to=$&fall_ramp_to
  meas tran {$cell}_fall_after_steep max slope from=$&fall_after_from to=$&fall_after_to
  meas tran {$cell}_rise_ramp_steep  max slope from=$&rise_ramp_from to=$&rise_ramp_to
  meas tran {$cell}_rise_after_steep max slope from=$&rise_after_from to=$&rise_end
  meas tran {$cell}_fall_level       find level at=$&rise_start
  meas tran {$cell}_rise_level       find level at=$&rise_end
  let {$cell}_fall_peak_ua    = 1e6 * ({$cell}_fall_ramp_top + {$cell}_fall_after_top + abs({$cell}_fall_ramp_top - {$cell}_fall_after_top)) / 2
  let {$cell}_rise_peak_ua    = 1e6 * ({$cell}_rise_ramp_top + {$cell}_rise_after_top + abs({$cell}_rise_ramp_top - {$cell}_rise_after_top)) / 2
  let {$cell}_fall_charge_fc  = 1e15 * {$cell}_fall_q
  let {$cell}_rise_charge_fc  = 1e15 * {$cell}_rise_q
  let {$cell}_fall_didt_ma_ns = ({$cell}_fall_ramp_steep + {$cell}_fall_after_steep + abs({$cell}_fall_ramp_steep - {$cell}_fall_after_steep)) / 2
  let {$cell}_rise_didt_ma_ns = ({$cell}_rise_ramp_steep + {$cell}_rise_after_steep + abs({$cell}_rise_ramp_steep - {$cell}_rise_after_steep)) / 2
  let {$cell}_fall_end_pct    = {$cell}_fall_level
  let {$cell}_rise_end_pct    = {$cell}_rise_level
  print {$cell}_fall_peak_ua
  print {$cell}_rise_peak_ua
  print {$cell}_fall_charge_fc
  print {$cell}_rise_charge_fc
  print {$cell}_fall_didt_ma_ns
  print {$cell}_rise_didt_ma_ns
  print {$cell}_fall_end_pct
  print {$cell}_rise_end_pct
end
.endc
.end
