Tiskew coupling noise against the direction of the skewed chain
* ============================================================================
* study_noise_direction.sp   failing coupling for plan and chain noise cases
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/tiskew_invh_1.spice
.include ../cells/tiskew_invl_1.spice
.temp 25

.param vdd   = 1.2
.param tedge = 100p
.param slope = 20p

.param cc_static_fall = 0  cw_static_fall = 25f
.param cc_static_rise = 0  cw_static_rise = 25f
.param cc_plan_fall   = 0  cw_plan_fall   = 25f
.param cc_chain_fall  = 0  cw_chain_fall  = 25f
.param cc_plan_rise   = 0  cw_plan_rise   = 25f
.param cc_chain_rise  = 0  cw_chain_rise  = 25f

VDD vdd 0 {vdd}
VTC vtc_in 0 0

* ---------------------------------------------------------------- aggressor edges
VFALL agg_fall 0 PWL(0 0      {tedge} 0      {tedge+slope} {vdd})
VRISE agg_rise 0 PWL(0 {vdd}  {tedge} {vdd}  {tedge+slope} 0)

* ---------------------------------------------------------------- noise fixtures
* Every victim node carries a 0 A source for the AC capacitance run.
XSF_AGG agg_static_fall agg_fall vdd 0 sg13g2_inv_4
CSF_CC  agg_static_fall vic_static_fall {cc_static_fall}
XSF_VIC vic_static_fall 0               vdd 0 sg13g2_inv_1
CSF_CW  vic_static_fall 0               {cw_static_fall}
ISF_AC  0 vic_static_fall DC 0 AC 1
XSF_AFF aff_static_fall vic_static_fall vdd 0 sg13g2_inv_1
XSF_SUC suc_static_fall aff_static_fall vdd 0 sg13g2_inv_1

XSR_AGG agg_static_rise agg_rise vdd 0 sg13g2_inv_4
CSR_CC  agg_static_rise vic_static_rise {cc_static_rise}
XSR_VIC vic_static_rise vdd             vdd 0 sg13g2_inv_1
CSR_CW  vic_static_rise 0               {cw_static_rise}
ISR_AC  0 vic_static_rise DC 0 AC 1
XSR_AFF aff_static_rise vic_static_rise vdd 0 sg13g2_inv_1
XSR_SUC suc_static_rise aff_static_rise vdd 0 sg13g2_inv_1

XPF_AGG agg_plan_fall agg_fall vdd 0 sg13g2_inv_4
CPF_CC  agg_plan_fall vic_plan_fall {cc_plan_fall}
XPF_VIC vic_plan_fall 0             vdd 0 tiskew_invl_1
CPF_CW  vic_plan_fall 0             {cw_plan_fall}
IPF_AC  0 vic_plan_fall DC 0 AC 1
XPF_AFF aff_plan_fall vic_plan_fall vdd 0 tiskew_invl_1
XPF_SUC suc_plan_fall aff_plan_fall vdd 0 tiskew_invl_1

XCF_AGG agg_chain_fall agg_fall vdd 0 sg13g2_inv_4
CCF_CC  agg_chain_fall vic_chain_fall {cc_chain_fall}
XCF_VIC vic_chain_fall 0              vdd 0 tiskew_invl_1
CCF_CW  vic_chain_fall 0              {cw_chain_fall}
ICF_AC  0 vic_chain_fall DC 0 AC 1
XCF_AFF aff_chain_fall vic_chain_fall vdd 0 tiskew_invh_1
XCF_SUC suc_chain_fall aff_chain_fall vdd 0 tiskew_invl_1

XPR_AGG agg_plan_rise agg_rise vdd 0 sg13g2_inv_4
CPR_CC  agg_plan_rise vic_plan_rise {cc_plan_rise}
XPR_VIC vic_plan_rise vdd           vdd 0 tiskew_invh_1
CPR_CW  vic_plan_rise 0             {cw_plan_rise}
IPR_AC  0 vic_plan_rise DC 0 AC 1
XPR_AFF aff_plan_rise vic_plan_rise vdd 0 tiskew_invh_1
XPR_SUC suc_plan_rise aff_plan_rise vdd 0 tiskew_invh_1

XCR_AGG agg_chain_rise agg_rise vdd 0 sg13g2_inv_4
CCR_CC  agg_chain_rise vic_chain_rise {cc_chain_rise}
XCR_VIC vic_chain_rise vdd            vdd 0 tiskew_invh_1
CCR_CW  vic_chain_rise 0              {cw_chain_rise}
ICR_AC  0 vic_chain_rise DC 0 AC 1
XCR_AFF aff_chain_rise vic_chain_rise vdd 0 tiskew_invl_1
XCR_SUC suc_chain_rise aff_chain_rise vdd 0 tiskew_invh_1

* ---------------------------------------------------------------- transfer curves
XTC_INV_1  vtc_inv_1  vtc_in vdd 0 sg13g2_inv_1
XTC_INVL_1 vtc_invl_1 vtc_in vdd 0 tiskew_invl_1
XTC_INVH_1 vtc_invh_1 vtc_in vdd 0 tiskew_invh_1

.control
set num_threads=1
set cases = ( static_fall static_rise plan_fall chain_fall plan_rise chain_rise )

* ---- static noise margins of the succeeding gates
dc vtc 0 1.2 1m
foreach gate inv_1 invl_1 invh_1
  let gain = deriv(v(vtc_$gate))
  meas dc vil_$gate find v(vtc_in) when gain=-1 cross=1
  meas dc vih_$gate find v(vtc_in) when gain=-1 cross=2
  let low = vil_$gate
  let high = vih_$gate
  echo "snm.vil_$gate = $&low"
  echo "snm.vih_$gate = $&high"
end

* A case fails once side * (v(aff) - threshold) reaches 0, with side +1 for the
* rising glitch of falling noise and -1 for the falling glitch of rising noise.
setplot const
let threshold_static_fall = dc1.vil_inv_1
let threshold_static_rise = dc1.vih_inv_1
let threshold_plan_fall   = dc1.vil_invl_1
let threshold_chain_fall  = dc1.vil_invl_1
let threshold_plan_rise   = dc1.vih_invh_1
let threshold_chain_rise  = dc1.vih_invh_1
let side_static_fall = 1
let side_static_rise = -1
let side_plan_fall   = 1
let side_chain_fall  = 1
let side_plan_rise   = -1
let side_chain_rise  = -1
foreach case $cases
  let low_$case  = 0
  let high_$case = 512
  let trial_$case = 512
  let found_$case = 1
end

* ---- victim wire, so that every victim node holds 25 fF in steady state
foreach case $cases
  alterparam cw_$case = 0
end
reset
ac lin 1 1g 1g
foreach case $cases
  let device = imag(1 / v(vic_$case)) / (2 * pi * 1e9)
  let wire = 25e-15 - device
  let device_ff = device * 1e15
  echo "device_ff_$case = $&device_ff"
  alterparam cw_$case = $&wire
end

* ---- bisection over 0 to 512 fF, after one run at 512 fF
foreach step 0 1 2 3 4 5 6 7 8 9
  foreach case $cases
    let coupling = (const.low_$case + const.high_$case) / 2
    if $step = 0
      let coupling = const.high_$case
    end
    let const.trial_$case = coupling
    let farad = coupling * 1e-15
    alterparam cc_$case = $&farad
  end
  reset
  tran 1p 2.1n
  foreach case $cases
    let excess = const.side_$case * (v(aff_$case) - const.threshold_$case)
    meas tran worst_$case max excess from=100p to=2.1n
    if $step = 0
      if worst_$case < 0
        let const.found_$case = 0
      end
    else
      if worst_$case >= 0
        let const.high_$case = const.trial_$case
      else
        let const.low_$case = const.trial_$case
      end
    end
  end
  destroy all
end

* ---- results, in fF
foreach case $cases
  let failing = const.high_$case
  let found = const.found_$case
  echo "cc_fail_ff_$case = $&failing"
  echo "found_$case = $&found"
end
.endc

.end
