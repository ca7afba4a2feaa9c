Tiskew header wake on one shared switched rail
* ============================================================================
* wake.sp   eight tiskew_hdr_1 waking one rail, chained and together
* ============================================================================

* ---------------------------------------------------------------- rail and package
.param c_node = 1p
.param r_leak = 10k
.param r_rail = 2
.param r_pkg  = 0.5
.param l_pkg  = 1n

* ---------------------------------------------------------------- wake driver
* WAKE comes from outside the block. Its driver is a straight ramp between the
* rails with 96.6 ps from 20% to 80%, the characterisation's reference slew,
* behind 500 ohm of source resistance.
.param slew  = 96.6p
.param ramp  = {slew / 0.6}
.param start = 1n
.param r_drv = 500

* Run long enough for the slowest corner's rail to settle, and bound the step
* at 1 ps for the peak current.
.param stop  = 20n
.csparam stop  = {stop}
.csparam l_pkg = {l_pkg}

V_WAKE wake 0 PWL(0 0 {start} 0 {start + ramp} {vdd})

* ============================================================================
* Chain: WAKE to the first EN, each ENO to the next EN
* ============================================================================

* ---------------------------------------------------------------- supply
* Each case has its own ideal source and package path. TVDD carries only the
* headers' own capacitance, printed below, because capacitance added there
* raises the all-together peak behind the package and lowers the ratio.
V_CHAIN     chain_src  0           {vdd} AC 1
R_CHAIN     chain_src  chain_pkg   {r_pkg}
L_CHAIN     chain_pkg  chain_tvdd  {l_pkg}
R_DRV_CHAIN wake       chain_en1   {r_drv}

* ---------------------------------------------------------------- headers
XCHAIN_1 0 chain_vdd1 chain_tvdd chain_en1 chain_en2 tiskew_hdr_1
XCHAIN_2 0 chain_vdd2 chain_tvdd chain_en2 chain_en3 tiskew_hdr_1
XCHAIN_3 0 chain_vdd3 chain_tvdd chain_en3 chain_en4 tiskew_hdr_1
XCHAIN_4 0 chain_vdd4 chain_tvdd chain_en4 chain_en5 tiskew_hdr_1
XCHAIN_5 0 chain_vdd5 chain_tvdd chain_en5 chain_en6 tiskew_hdr_1
XCHAIN_6 0 chain_vdd6 chain_tvdd chain_en6 chain_en7 tiskew_hdr_1
XCHAIN_7 0 chain_vdd7 chain_tvdd chain_en7 chain_en8 tiskew_hdr_1
XCHAIN_8 0 chain_vdd8 chain_tvdd chain_en8 chain_eno tiskew_hdr_1

* ---------------------------------------------------------------- switched rail
CCHAIN_1 chain_vdd1 0 {c_node}
CCHAIN_2 chain_vdd2 0 {c_node}
CCHAIN_3 chain_vdd3 0 {c_node}
CCHAIN_4 chain_vdd4 0 {c_node}
CCHAIN_5 chain_vdd5 0 {c_node}
CCHAIN_6 chain_vdd6 0 {c_node}
CCHAIN_7 chain_vdd7 0 {c_node}
CCHAIN_8 chain_vdd8 0 {c_node}
RCHAIN_1 chain_vdd1 0 {r_leak}
RCHAIN_2 chain_vdd2 0 {r_leak}
RCHAIN_3 chain_vdd3 0 {r_leak}
RCHAIN_4 chain_vdd4 0 {r_leak}
RCHAIN_5 chain_vdd5 0 {r_leak}
RCHAIN_6 chain_vdd6 0 {r_leak}
RCHAIN_7 chain_vdd7 0 {r_leak}
RCHAIN_8 chain_vdd8 0 {r_leak}
RCHAIN_12 chain_vdd1 chain_vdd2 {r_rail}
RCHAIN_23 chain_vdd2 chain_vdd3 {r_rail}
RCHAIN_34 chain_vdd3 chain_vdd4 {r_rail}
RCHAIN_45 chain_vdd4 chain_vdd5 {r_rail}
RCHAIN_56 chain_vdd5 chain_vdd6 {r_rail}
RCHAIN_67 chain_vdd6 chain_vdd7 {r_rail}
RCHAIN_78 chain_vdd7 chain_vdd8 {r_rail}

* ============================================================================
* All together: WAKE to every EN
* ============================================================================

* ---------------------------------------------------------------- supply
V_ALL     all_src  0         {vdd} AC 1
R_ALL     all_src  all_pkg   {r_pkg}
L_ALL     all_pkg  all_tvdd  {l_pkg}
R_DRV_ALL wake     all_en    {r_drv}

* ---------------------------------------------------------------- headers
XALL_1 0 all_vdd1 all_tvdd all_en all_eno1 tiskew_hdr_1
XALL_2 0 all_vdd2 all_tvdd all_en all_eno2 tiskew_hdr_1
XALL_3 0 all_vdd3 all_tvdd all_en all_eno3 tiskew_hdr_1
XALL_4 0 all_vdd4 all_tvdd all_en all_eno4 tiskew_hdr_1
XALL_5 0 all_vdd5 all_tvdd all_en all_eno5 tiskew_hdr_1
XALL_6 0 all_vdd6 all_tvdd all_en all_eno6 tiskew_hdr_1
XALL_7 0 all_vdd7 all_tvdd all_en all_eno7 tiskew_hdr_1
XALL_8 0 all_vdd8 all_tvdd all_en all_eno8 tiskew_hdr_1

* ---------------------------------------------------------------- switched rail
CALL_1 all_vdd1 0 {c_node}
CALL_2 all_vdd2 0 {c_node}
CALL_3 all_vdd3 0 {c_node}
CALL_4 all_vdd4 0 {c_node}
CALL_5 all_vdd5 0 {c_node}
CALL_6 all_vdd6 0 {c_node}
CALL_7 all_vdd7 0 {c_node}
CALL_8 all_vdd8 0 {c_node}
RALL_1 all_vdd1 0 {r_leak}
RALL_2 all_vdd2 0 {r_leak}
RALL_3 all_vdd3 0 {r_leak}
RALL_4 all_vdd4 0 {r_leak}
RALL_5 all_vdd5 0 {r_leak}
RALL_6 all_vdd6 0 {r_leak}
RALL_7 all_vdd7 0 {r_leak}
RALL_8 all_vdd8 0 {r_leak}
RALL_12 all_vdd1 all_vdd2 {r_rail}
RALL_23 all_vdd2 all_vdd3 {r_rail}
RALL_34 all_vdd3 all_vdd4 {r_rail}
RALL_45 all_vdd4 all_vdd5 {r_rail}
RALL_56 all_vdd5 all_vdd6 {r_rail}
RALL_67 all_vdd6 all_vdd7 {r_rail}
RALL_78 all_vdd7 all_vdd8 {r_rail}

.control
set num_threads=1

* ---------------------------------------------------------------- TVDD capacitance
* Taken with every header off. At 100 MHz the package path is under 1 ohm,
* far below the capacitance's own impedance.
ac lin 1 100meg 100meg
let hdr_1_tvdd_chain_pf = imag(-i(v_chain)) / (2 * pi * real(frequency)) * 1e12
let hdr_1_tvdd_all_pf   = imag(-i(v_all)) / (2 * pi * real(frequency)) * 1e12
print hdr_1_tvdd_chain_pf
print hdr_1_tvdd_all_pf

tran 1p $&stop 0 1p

* ---------------------------------------------------------------- peak current
* Both supply currents are taken at the ideal sources, behind the package
* path. The voltage across the package inductor gives dI/dt.
let chain_ma    = -1e3 * i(v_chain)
let all_ma      = -1e3 * i(v_all)
let chain_slope = abs(v(chain_pkg) - v(chain_tvdd)) / l_pkg * 1e-6
let all_slope   = abs(v(all_pkg) - v(all_tvdd)) / l_pkg * 1e-6
meas tran chain_top   max chain_ma
meas tran all_top     max all_ma
meas tran chain_steep max chain_slope
meas tran all_steep   max all_slope

let hdr_1_peak_chain_ma    = chain_top
let hdr_1_peak_all_ma      = all_top
let hdr_1_didt_chain_ma_ns = chain_steep
let hdr_1_didt_all_ma_ns   = all_steep
print hdr_1_peak_chain_ma
print hdr_1_peak_all_ma
print hdr_1_didt_chain_ma_ns
print hdr_1_didt_all_ma_ns

* ---------------------------------------------------------------- EN edges
* The first EN edge starts the wake time. The chain's last EN edge shows how
* long the enable takes to run down the chain.
let half = v(chain_src)[0] / 2
meas tran chain_en_t   when v(chain_en1)=$&half rise=1
meas tran chain_last_t when v(chain_en8)=$&half rise=1
meas tran all_en_t     when v(all_en)=$&half rise=1
let hdr_1_chain_en_ns      = 1e9 * chain_en_t
let hdr_1_chain_last_en_ns = 1e9 * chain_last_t
let hdr_1_all_en_ns        = 1e9 * all_en_t
print hdr_1_chain_en_ns
print hdr_1_chain_last_en_ns
print hdr_1_all_en_ns

* ---------------------------------------------------------------- switched nodes
* Each node's last upward crossing of 95% of its own TVDD, and its level at the
* end of the run in % of TVDD, for benches/wake_post.py. A node that never
* crosses fails its measure and voids the run.
foreach case chain all
  foreach node 1 2 3 4 5 6 7 8
    let margin = v({$case}_vdd{$node}) - 0.95 * v({$case}_tvdd)
    let level  = 100 * v({$case}_vdd{$node}) / v({$case}_tvdd)
    meas tran {$case}_vdd{$node}_t   when margin=0 rise=last
    meas tran {$case}_vdd{$node}_end find level at=$&stop
    let hdr_1_{$case}_vdd{$node}_ns  = 1e9 * {$case}_vdd{$node}_t
    let hdr_1_{$case}_vdd{$node}_pct = {$case}_vdd{$node}_end
    print hdr_1_{$case}_vdd{$node}_ns
    print hdr_1_{$case}_vdd{$node}_pct
  end
end
.endc
.end
