Tiskew drive-1 cell sizing
* ============================================================================
* sizing.sp   drive currents of the drive-1 cells and devices
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include tiskew_invh_1.spice
.include tiskew_invl_1.spice
.include tiskew_nand2h_1.spice
.include tiskew_nor2l_1.spice
.temp 25

.param vdd    = 1.2
.param nwidth = 0.30
.param pwidth = 0.30
.param nstack = 0.30
.param pstack = 0.70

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

* ---------------------------------------------------------------- stacks of two
XNSTACK1 ns  vdd nsm 0   sg13_lv_nmos w={nstack*1u} l=0.13u ng=1 m=1
XNSTACK2 nsm vdd 0   0   sg13_lv_nmos w={nstack*1u} l=0.13u ng=1 m=1
VNSTACK  ns  0   {vdd}
XPSTACK1 psm 0   vdd vdd sg13_lv_pmos w={pstack*1u} l=0.13u ng=1 m=1
XPSTACK2 ps  0   psm vdd sg13_lv_pmos w={pstack*1u} l=0.13u ng=1 m=1
VPSTACK  ps  0   0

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
foreach width 0.30 0.74
  alterparam nwidth = $width
  reset
  op
  let current = -i(vnsweep) * 1e6
  echo "nmos_$width = $&current"
end

* PMOS widths, narrow slow devices and wide fast fingers, in uA
foreach width 0.30 0.31 0.32 0.33 0.34 0.35 0.36 0.37 0.38 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15 1.16 1.17 1.18 1.19 1.20
  alterparam pwidth = $width
  reset
  op
  let current = i(vpsweep) * 1e6
  echo "pmos_$width = $&current"
end

* NMOS stacks for the HI-skew NAND2, in uA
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
.endc

.end
