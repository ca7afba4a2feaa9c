Tiskew drive currents of every network and input vector
* ============================================================================
* skew.sp   DC drive currents for the skew figures
* ============================================================================

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- invh_1
* One fixture for each vector that turns a network on. Y is held at the
* opposite rail by its own source, and the input levels in port order end the
* fixture's name.
XINVH_1_PD_1  invh_1_pd_1 vdd vdd 0 tiskew_invh_1
VINVH_1_PD_1  invh_1_pd_1 0   {vdd}
XINVH_1_PU_0  invh_1_pu_0 0   vdd 0 tiskew_invh_1
VINVH_1_PU_0  invh_1_pu_0 0   0

* ---------------------------------------------------------------- invl_1
XINVL_1_PD_1  invl_1_pd_1 vdd vdd 0 tiskew_invl_1
VINVL_1_PD_1  invl_1_pd_1 0   {vdd}
XINVL_1_PU_0  invl_1_pu_0 0   vdd 0 tiskew_invl_1
VINVL_1_PU_0  invl_1_pu_0 0   0

* ---------------------------------------------------------------- nand2h_1
XNAND2H_1_PD_11 nand2h_1_pd_11 vdd vdd vdd 0 tiskew_nand2h_1
VNAND2H_1_PD_11 nand2h_1_pd_11 0   {vdd}
XNAND2H_1_PU_00 nand2h_1_pu_00 0   0   vdd 0 tiskew_nand2h_1
VNAND2H_1_PU_00 nand2h_1_pu_00 0   0
XNAND2H_1_PU_01 nand2h_1_pu_01 0   vdd vdd 0 tiskew_nand2h_1
VNAND2H_1_PU_01 nand2h_1_pu_01 0   0
XNAND2H_1_PU_10 nand2h_1_pu_10 vdd 0   vdd 0 tiskew_nand2h_1
VNAND2H_1_PU_10 nand2h_1_pu_10 0   0

* ---------------------------------------------------------------- nor2l_1
XNOR2L_1_PD_01  nor2l_1_pd_01  0   vdd vdd 0 tiskew_nor2l_1
VNOR2L_1_PD_01  nor2l_1_pd_01  0   {vdd}
XNOR2L_1_PD_10  nor2l_1_pd_10  vdd 0   vdd 0 tiskew_nor2l_1
VNOR2L_1_PD_10  nor2l_1_pd_10  0   {vdd}
XNOR2L_1_PD_11  nor2l_1_pd_11  vdd vdd vdd 0 tiskew_nor2l_1
VNOR2L_1_PD_11  nor2l_1_pd_11  0   {vdd}
XNOR2L_1_PU_00  nor2l_1_pu_00  0   0   vdd 0 tiskew_nor2l_1
VNOR2L_1_PU_00  nor2l_1_pu_00  0   0

* ---------------------------------------------------------------- invh_4
XINVH_4_PD_1  invh_4_pd_1 vdd vdd 0 tiskew_invh_4
VINVH_4_PD_1  invh_4_pd_1 0   {vdd}
XINVH_4_PU_0  invh_4_pu_0 0   vdd 0 tiskew_invh_4
VINVH_4_PU_0  invh_4_pu_0 0   0

* ---------------------------------------------------------------- invl_4
XINVL_4_PD_1  invl_4_pd_1 vdd vdd 0 tiskew_invl_4
VINVL_4_PD_1  invl_4_pd_1 0   {vdd}
XINVL_4_PU_0  invl_4_pu_0 0   vdd 0 tiskew_invl_4
VINVL_4_PU_0  invl_4_pu_0 0   0

* ---------------------------------------------------------------- a21oil_1
* Input levels in port order: A1, A2, B1
XA21OIL_1_PD_001 a21oil_1_pd_001 0   0   vdd vdd 0 tiskew_a21oil_1
VA21OIL_1_PD_001 a21oil_1_pd_001 0   {vdd}
XA21OIL_1_PD_011 a21oil_1_pd_011 0   vdd vdd vdd 0 tiskew_a21oil_1
VA21OIL_1_PD_011 a21oil_1_pd_011 0   {vdd}
XA21OIL_1_PD_101 a21oil_1_pd_101 vdd 0   vdd vdd 0 tiskew_a21oil_1
VA21OIL_1_PD_101 a21oil_1_pd_101 0   {vdd}
XA21OIL_1_PD_110 a21oil_1_pd_110 vdd vdd 0   vdd 0 tiskew_a21oil_1
VA21OIL_1_PD_110 a21oil_1_pd_110 0   {vdd}
XA21OIL_1_PD_111 a21oil_1_pd_111 vdd vdd vdd vdd 0 tiskew_a21oil_1
VA21OIL_1_PD_111 a21oil_1_pd_111 0   {vdd}
XA21OIL_1_PU_000 a21oil_1_pu_000 0   0   0   vdd 0 tiskew_a21oil_1
VA21OIL_1_PU_000 a21oil_1_pu_000 0   0
XA21OIL_1_PU_010 a21oil_1_pu_010 0   vdd 0   vdd 0 tiskew_a21oil_1
VA21OIL_1_PU_010 a21oil_1_pu_010 0   0
XA21OIL_1_PU_100 a21oil_1_pu_100 vdd 0   0   vdd 0 tiskew_a21oil_1
VA21OIL_1_PU_100 a21oil_1_pu_100 0   0

* ---------------------------------------------------------------- a21oilc_1
* Nothing drives Y with A1 high and A2 and B1 low, so 100 turns on neither network.
XA21OILC_1_PD_001 a21oilc_1_pd_001 0   0   vdd vdd 0 tiskew_a21oilc_1
VA21OILC_1_PD_001 a21oilc_1_pd_001 0   {vdd}
XA21OILC_1_PD_011 a21oilc_1_pd_011 0   vdd vdd vdd 0 tiskew_a21oilc_1
VA21OILC_1_PD_011 a21oilc_1_pd_011 0   {vdd}
XA21OILC_1_PD_101 a21oilc_1_pd_101 vdd 0   vdd vdd 0 tiskew_a21oilc_1
VA21OILC_1_PD_101 a21oilc_1_pd_101 0   {vdd}
XA21OILC_1_PD_110 a21oilc_1_pd_110 vdd vdd 0   vdd 0 tiskew_a21oilc_1
VA21OILC_1_PD_110 a21oilc_1_pd_110 0   {vdd}
XA21OILC_1_PD_111 a21oilc_1_pd_111 vdd vdd vdd vdd 0 tiskew_a21oilc_1
VA21OILC_1_PD_111 a21oilc_1_pd_111 0   {vdd}
XA21OILC_1_PU_000 a21oilc_1_pu_000 0   0   0   vdd 0 tiskew_a21oilc_1
VA21OILC_1_PU_000 a21oilc_1_pu_000 0   0
XA21OILC_1_PU_010 a21oilc_1_pu_010 0   vdd 0   vdd 0 tiskew_a21oilc_1
VA21OILC_1_PU_010 a21oilc_1_pu_010 0   0

* ---------------------------------------------------------------- kit cells
* One vector of each network of the nearest kit cells, the series stack
* where there is one, printed for comparison only
XINV_1_PD_1     inv_1_pd_1     vdd vdd 0 sg13g2_inv_1
VINV_1_PD_1     inv_1_pd_1     0   {vdd}
XINV_1_PU_0     inv_1_pu_0     0   vdd 0 sg13g2_inv_1
VINV_1_PU_0     inv_1_pu_0     0   0
XNAND2_1_PD_11  nand2_1_pd_11  vdd vdd vdd 0 sg13g2_nand2_1
VNAND2_1_PD_11  nand2_1_pd_11  0   {vdd}
XNAND2_1_PU_01  nand2_1_pu_01  0   vdd vdd 0 sg13g2_nand2_1
VNAND2_1_PU_01  nand2_1_pu_01  0   0
XNOR2_1_PD_01   nor2_1_pd_01   0   vdd vdd 0 sg13g2_nor2_1
VNOR2_1_PD_01   nor2_1_pd_01   0   {vdd}
XNOR2_1_PU_00   nor2_1_pu_00   0   0   vdd 0 sg13g2_nor2_1
VNOR2_1_PU_00   nor2_1_pu_00   0   0
XINV_4_PD_1     inv_4_pd_1     vdd vdd 0 sg13g2_inv_4
VINV_4_PD_1     inv_4_pd_1     0   {vdd}
XINV_4_PU_0     inv_4_pu_0     0   vdd 0 sg13g2_inv_4
VINV_4_PU_0     inv_4_pu_0     0   0
XA21OI_1_PD_110  a21oi_1_pd_110  vdd vdd 0   vdd 0 sg13g2_a21oi_1
VA21OI_1_PD_110  a21oi_1_pd_110  0   {vdd}
XA21OI_1_PU_010  a21oi_1_pu_010  0   vdd 0   vdd 0 sg13g2_a21oi_1
VA21OI_1_PU_010  a21oi_1_pu_010  0   0

.control
set num_threads=1
op

* ---------------------------------------------------------------- currents (uA)
* into the pull-down and out of the pull-up, picked over by benches/skew_post.py
let invh_1_pd_1_ua = -i(vinvh_1_pd_1) * 1e6
let invh_1_pu_0_ua =  i(vinvh_1_pu_0) * 1e6
let invl_1_pd_1_ua = -i(vinvl_1_pd_1) * 1e6
let invl_1_pu_0_ua =  i(vinvl_1_pu_0) * 1e6
let nand2h_1_pd_11_ua = -i(vnand2h_1_pd_11) * 1e6
let nand2h_1_pu_00_ua =  i(vnand2h_1_pu_00) * 1e6
let nand2h_1_pu_01_ua =  i(vnand2h_1_pu_01) * 1e6
let nand2h_1_pu_10_ua =  i(vnand2h_1_pu_10) * 1e6
let nor2l_1_pd_01_ua  = -i(vnor2l_1_pd_01) * 1e6
let nor2l_1_pd_10_ua  = -i(vnor2l_1_pd_10) * 1e6
let nor2l_1_pd_11_ua  = -i(vnor2l_1_pd_11) * 1e6
let nor2l_1_pu_00_ua  =  i(vnor2l_1_pu_00) * 1e6
let invh_4_pd_1_ua    = -i(vinvh_4_pd_1) * 1e6
let invh_4_pu_0_ua    =  i(vinvh_4_pu_0) * 1e6
let invl_4_pd_1_ua    = -i(vinvl_4_pd_1) * 1e6
let invl_4_pu_0_ua    =  i(vinvl_4_pu_0) * 1e6
let inv_1_pd_1_ua     = -i(vinv_1_pd_1) * 1e6
let inv_1_pu_0_ua     =  i(vinv_1_pu_0) * 1e6
let nand2_1_pd_11_ua  = -i(vnand2_1_pd_11) * 1e6
let nand2_1_pu_01_ua  =  i(vnand2_1_pu_01) * 1e6
let nor2_1_pd_01_ua   = -i(vnor2_1_pd_01) * 1e6
let nor2_1_pu_00_ua   =  i(vnor2_1_pu_00) * 1e6
let inv_4_pd_1_ua     = -i(vinv_4_pd_1) * 1e6
let inv_4_pu_0_ua     =  i(vinv_4_pu_0) * 1e6
let a21oil_1_pd_001_ua = -i(va21oil_1_pd_001) * 1e6
let a21oil_1_pd_011_ua = -i(va21oil_1_pd_011) * 1e6
let a21oil_1_pd_101_ua = -i(va21oil_1_pd_101) * 1e6
let a21oil_1_pd_110_ua = -i(va21oil_1_pd_110) * 1e6
let a21oil_1_pd_111_ua = -i(va21oil_1_pd_111) * 1e6
let a21oil_1_pu_000_ua =  i(va21oil_1_pu_000) * 1e6
let a21oil_1_pu_010_ua =  i(va21oil_1_pu_010) * 1e6
let a21oil_1_pu_100_ua =  i(va21oil_1_pu_100) * 1e6
let a21oilc_1_pd_001_ua = -i(va21oilc_1_pd_001) * 1e6
let a21oilc_1_pd_011_ua = -i(va21oilc_1_pd_011) * 1e6
let a21oilc_1_pd_101_ua = -i(va21oilc_1_pd_101) * 1e6
let a21oilc_1_pd_110_ua = -i(va21oilc_1_pd_110) * 1e6
let a21oilc_1_pd_111_ua = -i(va21oilc_1_pd_111) * 1e6
let a21oilc_1_pu_000_ua =  i(va21oilc_1_pu_000) * 1e6
let a21oilc_1_pu_010_ua =  i(va21oilc_1_pu_010) * 1e6
let a21oi_1_pd_110_ua   = -i(va21oi_1_pd_110) * 1e6
let a21oi_1_pu_010_ua   =  i(va21oi_1_pu_010) * 1e6

print invh_1_pd_1_ua invh_1_pu_0_ua
print invl_1_pd_1_ua invl_1_pu_0_ua
print nand2h_1_pd_11_ua nand2h_1_pu_00_ua nand2h_1_pu_01_ua nand2h_1_pu_10_ua
print nor2l_1_pd_01_ua nor2l_1_pd_10_ua nor2l_1_pd_11_ua nor2l_1_pu_00_ua
print invh_4_pd_1_ua invh_4_pu_0_ua
print invl_4_pd_1_ua invl_4_pu_0_ua
print a21oil_1_pd_001_ua a21oil_1_pd_011_ua a21oil_1_pd_101_ua a21oil_1_pd_110_ua a21oil_1_pd_111_ua
print a21oil_1_pu_000_ua a21oil_1_pu_010_ua a21oil_1_pu_100_ua
print a21oilc_1_pd_001_ua a21oilc_1_pd_011_ua a21oilc_1_pd_101_ua a21oilc_1_pd_110_ua a21oilc_1_pd_111_ua
print a21oilc_1_pu_000_ua a21oilc_1_pu_010_ua

* ---------------------------------------------------------------- kit skews
let inv_1_skew   = inv_1_pd_1_ua / inv_1_pu_0_ua
let nand2_1_skew = nand2_1_pd_11_ua / nand2_1_pu_01_ua
let nor2_1_skew  = nor2_1_pd_01_ua / nor2_1_pu_00_ua
let inv_4_skew   = inv_4_pd_1_ua / inv_4_pu_0_ua
let a21oi_1_skew = a21oi_1_pd_110_ua / a21oi_1_pu_010_ua
print inv_1_pd_1_ua inv_1_pu_0_ua inv_1_skew
print nand2_1_pd_11_ua nand2_1_pu_01_ua nand2_1_skew
print nor2_1_pd_01_ua nor2_1_pu_00_ua nor2_1_skew
print inv_4_pd_1_ua inv_4_pu_0_ua inv_4_skew
print a21oi_1_pd_110_ua a21oi_1_pu_010_ua a21oi_1_skew
.endc
.end
