Tiskew cell sizing
* ============================================================================
* sizing.sp   drive currents, input capacitance and supply peaks for sizing
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include tiskew_invh_1.spice
.include tiskew_invl_1.spice
.include tiskew_nand2h_1.spice
.include tiskew_nor2l_1.spice
.include tiskew_invh_4.spice
.include tiskew_invl_4.spice
.temp 25

.param vdd     = 1.2
.param nwidth  = 0.30
.param pwidth  = 0.30
.param nstack  = 0.30
.param pstack  = 0.70
.param nlength = 0.13

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- cells
* Each output is held at the opposite rail by its own source.
XINVH_PD yhd vdd vdd 0 tiskew_invh_1
VINVH_PD yhd 0   {vdd}
XINVH_PU yhu 0   vdd 0 tiskew_invh_1
VINVH_PU yhu 0   0

XINVL_PD yld vdd vdd 0 tiskew_invl_1
VINVL_PD yld 0   {vdd}
XINVL_PU ylu 0   vdd 0 tiskew_invl_1
VINVL_PU ylu 0   0

XKIT_PD  ykd vdd vdd 0 sg13g2_inv_1
VKIT_PD  ykd 0   {vdd}
XKIT_PU  yku 0   vdd 0 sg13g2_inv_1
VKIT_PU  yku 0   0

XINVH4_PD yh4d vdd vdd 0 tiskew_invh_4
VINVH4_PD yh4d 0   {vdd}
XINVH4_PU yh4u 0   vdd 0 tiskew_invh_4
VINVH4_PU yh4u 0   0

XINVL4_PD yl4d vdd vdd 0 tiskew_invl_4
VINVL4_PD yl4d 0   {vdd}
XINVL4_PU yl4u 0   vdd 0 tiskew_invl_4
VINVL4_PU yl4u 0   0

XKIT4_PD  yk4d vdd vdd 0 sg13g2_inv_4
VKIT4_PD  yk4d 0   {vdd}
XKIT4_PU  yk4u 0   vdd 0 sg13g2_inv_4
VKIT4_PU  yk4u 0   0

* Two-input cells at their worst vectors: a stack, or one device of a pair.
XNANDH_PD ynhd vdd vdd vdd 0 tiskew_nand2h_1
VNANDH_PD ynhd 0   {vdd}
XNANDH_PU ynhu 0   vdd vdd 0 tiskew_nand2h_1
VNANDH_PU ynhu 0   0

XNORL_PD  ynld 0   vdd vdd 0 tiskew_nor2l_1
VNORL_PD  ynld 0   {vdd}
XNORL_PU  ynlu 0   0   vdd 0 tiskew_nor2l_1
VNORL_PU  ynlu 0   0

XNAND_PD  yknd vdd vdd vdd 0 sg13g2_nand2_1
VNAND_PD  yknd 0   {vdd}
XNAND_PU  yknu 0   vdd vdd 0 sg13g2_nand2_1
VNAND_PU  yknu 0   0

XNOR_PD   ykod 0   vdd vdd 0 sg13g2_nor2_1
VNOR_PD   ykod 0   {vdd}
XNOR_PU   ykou 0   0   vdd 0 sg13g2_nor2_1
VNOR_PU   ykou 0   0

* ---------------------------------------------------------------- single devices
XNSWEEP nd vdd 0   0   sg13_lv_nmos w={nwidth*1u} l=0.13u ng=1 m=1
VNSWEEP nd 0   {vdd}
XPSWEEP pd 0   vdd vdd sg13_lv_pmos w={pwidth*1u} l=0.13u ng=1 m=1
VPSWEEP pd 0   0

* 0.30 um NMOS with a longer channel
XNLONG  nl vdd 0   0   sg13_lv_nmos w=0.30u l={nlength*1u} ng=1 m=1
VNLONG  nl 0   {vdd}

* ---------------------------------------------------------------- stacks of two
XNSTACK1 ns  vdd nsm 0   sg13_lv_nmos w={nstack*1u} l=0.13u ng=1 m=1
XNSTACK2 nsm vdd 0   0   sg13_lv_nmos w={nstack*1u} l=0.13u ng=1 m=1
VNSTACK  ns  0   {vdd}
XPSTACK1 psm 0   vdd vdd sg13_lv_pmos w={pstack*1u} l=0.13u ng=1 m=1
XPSTACK2 ps  0   psm vdd sg13_lv_pmos w={pstack*1u} l=0.13u ng=1 m=1
VPSTACK  ps  0   0

* ============================================================================
* Inverter candidates: input capacitance and supply peaks
* ============================================================================
* Drive-1 candidates drive four sg13g2_inv_1 inputs and drive-4 candidates
* four sg13g2_inv_4 inputs. The input rises at 100 ps and falls at 2.1 ns on
* a straight ramp with 96.6 ps from 20% to 80%, so the output falls in the
* first 2 ns window and rises in the second. Each candidate has its own VDD
* and input sources, and the loads take their supply from VHOLD.
*
* The schematic models add an estimated fringe and overlap capacitance to
* every device (pre_layout = 1), which the extracted netlists replace by the
* drawn wiring. Candidates whose input capacitance here differs by less than
* 1% were therefore compared again on their extracted layouts (see
* cells/generators.md, section 6).
.param slew = 96.6p
.param ramp = {slew / 0.6}
.option method=gear
VHOLD hold 0 {vdd}

* ---------------------------------------------------------------- drive-1 candidates
* the first tiskew_invh_1, PMOS wider than sg13g2_inv_1's
.subckt hi1_wide Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13  as=1.02e-13  pd=1.28e-06 ps=1.28e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=3.774e-13 as=3.774e-13 pd=2.9e-06  ps=2.9e-06  m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=3.774e-13 as=3.774e-13 pd=2.9e-06  ps=2.9e-06  m=1
.ends

* two 0.56 um PMOS over a stack of two 0.30 um NMOS
.subckt hi1_pair Y A VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13  as=1.02e-13  pd=1.28e-06 ps=1.28e-06 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13  as=1.02e-13  pd=1.28e-06 ps=1.28e-06 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06  ps=1.8e-06  m=1
XP1 Y  A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06  ps=1.8e-06  m=1
.ends

* one 1.12 um PMOS over one 0.30 um NMOS at L = 0.60 um
.subckt hi1_long Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.60u ng=1 ad=1.02e-13  as=1.02e-13  pd=1.28e-06 ps=1.28e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

* ---------------------------------------------------------------- drive-4 candidates
* four 1.12 um PMOS over two 0.30 um NMOS
.subckt hi4_pair Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13  as=1.02e-13  pd=1.28e-06 ps=1.28e-06 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13  as=1.02e-13  pd=1.28e-06 ps=1.28e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

* four 0.74 um NMOS under four 0.34 um PMOS
.subckt lo4_four Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=1.156e-13 as=1.156e-13 pd=1.36e-06 ps=1.36e-06 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=1.156e-13 as=1.156e-13 pd=1.36e-06 ps=1.36e-06 m=1
XP2 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=1.156e-13 as=1.156e-13 pd=1.36e-06 ps=1.36e-06 m=1
XP3 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=1.156e-13 as=1.156e-13 pd=1.36e-06 ps=1.36e-06 m=1
.ends

* ---------------------------------------------------------------- fixture inv_1
V_INV_1  vdd_inv_1 0 {vdd}
VA_INV_1 a_inv_1   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_INV_1  y_inv_1 a_inv_1 vdd_inv_1 0 sg13g2_inv_1
XL_INV_1_1 l_inv_1_1 y_inv_1 hold 0 sg13g2_inv_1
XL_INV_1_2 l_inv_1_2 y_inv_1 hold 0 sg13g2_inv_1
XL_INV_1_3 l_inv_1_3 y_inv_1 hold 0 sg13g2_inv_1
XL_INV_1_4 l_inv_1_4 y_inv_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- fixture hi1_wide
V_HI1_WIDE  vdd_hi1_wide 0 {vdd}
VA_HI1_WIDE a_hi1_wide   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_HI1_WIDE  y_hi1_wide a_hi1_wide vdd_hi1_wide 0 hi1_wide
XL_HI1_WIDE_1 l_hi1_wide_1 y_hi1_wide hold 0 sg13g2_inv_1
XL_HI1_WIDE_2 l_hi1_wide_2 y_hi1_wide hold 0 sg13g2_inv_1
XL_HI1_WIDE_3 l_hi1_wide_3 y_hi1_wide hold 0 sg13g2_inv_1
XL_HI1_WIDE_4 l_hi1_wide_4 y_hi1_wide hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- fixture hi1_pair
V_HI1_PAIR  vdd_hi1_pair 0 {vdd}
VA_HI1_PAIR a_hi1_pair   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_HI1_PAIR  y_hi1_pair a_hi1_pair vdd_hi1_pair 0 hi1_pair
XL_HI1_PAIR_1 l_hi1_pair_1 y_hi1_pair hold 0 sg13g2_inv_1
XL_HI1_PAIR_2 l_hi1_pair_2 y_hi1_pair hold 0 sg13g2_inv_1
XL_HI1_PAIR_3 l_hi1_pair_3 y_hi1_pair hold 0 sg13g2_inv_1
XL_HI1_PAIR_4 l_hi1_pair_4 y_hi1_pair hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- fixture hi1_long
V_HI1_LONG  vdd_hi1_long 0 {vdd}
VA_HI1_LONG a_hi1_long   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_HI1_LONG  y_hi1_long a_hi1_long vdd_hi1_long 0 hi1_long
XL_HI1_LONG_1 l_hi1_long_1 y_hi1_long hold 0 sg13g2_inv_1
XL_HI1_LONG_2 l_hi1_long_2 y_hi1_long hold 0 sg13g2_inv_1
XL_HI1_LONG_3 l_hi1_long_3 y_hi1_long hold 0 sg13g2_inv_1
XL_HI1_LONG_4 l_hi1_long_4 y_hi1_long hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- fixture invh_1
V_INVH_1  vdd_invh_1 0 {vdd}
VA_INVH_1 a_invh_1   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_INVH_1  y_invh_1 a_invh_1 vdd_invh_1 0 tiskew_invh_1
XL_INVH_1_1 l_invh_1_1 y_invh_1 hold 0 sg13g2_inv_1
XL_INVH_1_2 l_invh_1_2 y_invh_1 hold 0 sg13g2_inv_1
XL_INVH_1_3 l_invh_1_3 y_invh_1 hold 0 sg13g2_inv_1
XL_INVH_1_4 l_invh_1_4 y_invh_1 hold 0 sg13g2_inv_1

* ---------------------------------------------------------------- fixture inv_4
V_INV_4  vdd_inv_4 0 {vdd}
VA_INV_4 a_inv_4   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_INV_4  y_inv_4 a_inv_4 vdd_inv_4 0 sg13g2_inv_4
XL_INV_4_1 l_inv_4_1 y_inv_4 hold 0 sg13g2_inv_4
XL_INV_4_2 l_inv_4_2 y_inv_4 hold 0 sg13g2_inv_4
XL_INV_4_3 l_inv_4_3 y_inv_4 hold 0 sg13g2_inv_4
XL_INV_4_4 l_inv_4_4 y_inv_4 hold 0 sg13g2_inv_4

* ---------------------------------------------------------------- fixture hi4_pair
V_HI4_PAIR  vdd_hi4_pair 0 {vdd}
VA_HI4_PAIR a_hi4_pair   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_HI4_PAIR  y_hi4_pair a_hi4_pair vdd_hi4_pair 0 hi4_pair
XL_HI4_PAIR_1 l_hi4_pair_1 y_hi4_pair hold 0 sg13g2_inv_4
XL_HI4_PAIR_2 l_hi4_pair_2 y_hi4_pair hold 0 sg13g2_inv_4
XL_HI4_PAIR_3 l_hi4_pair_3 y_hi4_pair hold 0 sg13g2_inv_4
XL_HI4_PAIR_4 l_hi4_pair_4 y_hi4_pair hold 0 sg13g2_inv_4

* ---------------------------------------------------------------- fixture invh_4
V_INVH_4  vdd_invh_4 0 {vdd}
VA_INVH_4 a_invh_4   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_INVH_4  y_invh_4 a_invh_4 vdd_invh_4 0 tiskew_invh_4
XL_INVH_4_1 l_invh_4_1 y_invh_4 hold 0 sg13g2_inv_4
XL_INVH_4_2 l_invh_4_2 y_invh_4 hold 0 sg13g2_inv_4
XL_INVH_4_3 l_invh_4_3 y_invh_4 hold 0 sg13g2_inv_4
XL_INVH_4_4 l_invh_4_4 y_invh_4 hold 0 sg13g2_inv_4

* ---------------------------------------------------------------- fixture lo4_four
V_LO4_FOUR  vdd_lo4_four 0 {vdd}
VA_LO4_FOUR a_lo4_four   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_LO4_FOUR  y_lo4_four a_lo4_four vdd_lo4_four 0 lo4_four
XL_LO4_FOUR_1 l_lo4_four_1 y_lo4_four hold 0 sg13g2_inv_4
XL_LO4_FOUR_2 l_lo4_four_2 y_lo4_four hold 0 sg13g2_inv_4
XL_LO4_FOUR_3 l_lo4_four_3 y_lo4_four hold 0 sg13g2_inv_4
XL_LO4_FOUR_4 l_lo4_four_4 y_lo4_four hold 0 sg13g2_inv_4

* ---------------------------------------------------------------- fixture invl_4
V_INVL_4  vdd_invl_4 0 {vdd}
VA_INVL_4 a_invl_4   0 PWL(0 0 100p 0 {100p + ramp} {vdd} 2.1n {vdd} {2.1n + ramp} 0)
X_INVL_4  y_invl_4 a_invl_4 vdd_invl_4 0 tiskew_invl_4
XL_INVL_4_1 l_invl_4_1 y_invl_4 hold 0 sg13g2_inv_4
XL_INVL_4_2 l_invl_4_2 y_invl_4 hold 0 sg13g2_inv_4
XL_INVL_4_3 l_invl_4_3 y_invl_4 hold 0 sg13g2_inv_4
XL_INVL_4_4 l_invl_4_4 y_invl_4 hold 0 sg13g2_inv_4
.control
set num_threads=1

* cells, in uA
op
let invh_1_pd_ua = -i(vinvh_pd) * 1e6
let invh_1_pu_ua =  i(vinvh_pu) * 1e6
let invl_1_pd_ua = -i(vinvl_pd) * 1e6
let invl_1_pu_ua =  i(vinvl_pu) * 1e6
let inv_1_pd_ua  = -i(vkit_pd)  * 1e6
let inv_1_pu_ua  =  i(vkit_pu)  * 1e6
print invh_1_pd_ua invh_1_pu_ua invl_1_pd_ua invl_1_pu_ua inv_1_pd_ua inv_1_pu_ua
let invh_4_pd_ua = -i(vinvh4_pd) * 1e6
let invh_4_pu_ua =  i(vinvh4_pu) * 1e6
let invl_4_pd_ua = -i(vinvl4_pd) * 1e6
let invl_4_pu_ua =  i(vinvl4_pu) * 1e6
let inv_4_pd_ua  = -i(vkit4_pd)  * 1e6
let inv_4_pu_ua  =  i(vkit4_pu)  * 1e6
print invh_4_pd_ua invh_4_pu_ua invl_4_pd_ua invl_4_pu_ua inv_4_pd_ua inv_4_pu_ua
let nand2h_1_pd_ua = -i(vnandh_pd) * 1e6
let nand2h_1_pu_ua =  i(vnandh_pu) * 1e6
let nor2l_1_pd_ua  = -i(vnorl_pd)  * 1e6
let nor2l_1_pu_ua  =  i(vnorl_pu)  * 1e6
let nand2_1_pd_ua  = -i(vnand_pd)  * 1e6
let nand2_1_pu_ua  =  i(vnand_pu)  * 1e6
let nor2_1_pd_ua   = -i(vnor_pd)   * 1e6
let nor2_1_pu_ua   =  i(vnor_pu)   * 1e6
print nand2h_1_pd_ua nand2h_1_pu_ua nor2l_1_pd_ua nor2l_1_pu_ua
print nand2_1_pd_ua nand2_1_pu_ua nor2_1_pd_ua nor2_1_pu_ua

* NMOS widths, in uA
foreach width 0.30 0.56 0.57 0.58 0.59 0.60 0.61 0.62 0.63 0.64 0.74
  alterparam nwidth = $width
  reset
  op
  let current = -i(vnsweep) * 1e6
  echo "nmos_$width = $&current"
end

* PMOS widths, slow drive-1 and drive-4 fingers and fast fingers, in uA
foreach width 0.30 0.31 0.32 0.33 0.34 0.35 0.36 0.37 0.38 0.44 0.45 0.46 0.56 0.64 0.66 0.68 0.70 1.12 1.14 1.16 1.18 1.20
  alterparam pwidth = $width
  reset
  op
  let current = i(vpsweep) * 1e6
  echo "pmos_$width = $&current"
end

* 0.30 um NMOS lengths, in uA
foreach length 0.13 0.20 0.30 0.40 0.50 0.55 0.60 0.65 0.70
  alterparam nlength = $length
  reset
  op
  let current = -i(vnlong) * 1e6
  echo "nlong_$length = $&current"
end

* NMOS stacks for the HI-skew inverter and NAND2, in uA
foreach width 0.30 0.32 0.34
  alterparam nstack = $width
  reset
  op
  let current = -i(vnstack) * 1e6
  echo "nstack_$width = $&current"
end

* PMOS stacks for the LO-skew NOR2, in uA
foreach width 0.70 0.71 0.72 0.73 0.74 0.75 0.76
  alterparam pstack = $width
  reset
  op
  let current = i(vpstack) * 1e6
  echo "pstack_$width = $&current"
end

* inverter candidates: input charge and VDD peaks on a 1 ps step
alterparam nwidth = 0.30
alterparam pwidth = 0.30
alterparam nlength = 0.13
alterparam nstack = 0.30
alterparam pstack = 0.70
reset
tran 1p 4.1n
foreach name inv_1 hi1_wide hi1_pair hi1_long invh_1 inv_4 hi4_pair invh_4 lo4_four invl_4
  let input = -i(va_{$name})
  let drawn = -i(v_{$name}) * 1e6
  meas tran q_up   integ input from=100p to=2.1n
  meas tran q_down integ input from=2.1n to=4.1n
  meas tran peak_fall max drawn from=100p to=2.1n
  meas tran peak_rise max drawn from=2.1n to=4.1n
  let cin = (q_up - q_down) / 2 / 1.2 * 1e15
  echo "{$name}_cin_ff = $&cin"
  echo "{$name}_fall_peak_ua = $&peak_fall"
  echo "{$name}_rise_peak_ua = $&peak_rise"
end
.endc

.end
