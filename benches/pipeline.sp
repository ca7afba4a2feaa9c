Tiskew pipeline block on the true supply over sixteen clock cycles
* ============================================================================
* pipeline.sp   supply current of a routed pipeline block
* ============================================================================
* block/study.py runs this deck in a folder of its own, after writing the
* routed block as block.spice and the clock, inputs and output samples of one
* period as stimulus.spice. The corner's models, temperature and vdd come
* before it.

* ---------------------------------------------------------------- input sequence
* Each cycle's four lane inputs are four bits of Python's random.Random(seed).
.param seed   = 20261220
.param cycles = 16
.param warmup = 1

* ---------------------------------------------------------------- drivers and loads
* Every input is a straight ramp between the rails with 96.6 ps from 20% to
* 80%, the characterisation's reference slew. D changes 0.3 ns after each
* rising clock edge and every Y carries 5 fF, as block/pipeline.sdc states.
.param slew   = 96.6p
.param ramp   = {slew / 0.6}
.param delay  = 300p
.param c_out  = 5f

* ---------------------------------------------------------------- package path
.param r_pkg  = 0.5
.param l_pkg  = 1n
.csparam l_pkg = {l_pkg}

.include block.spice
.include stimulus.spice

* Gear integration, because the trapezoidal method makes the supply current
* ring from one step to the next, which the slope would pick up.
.option method=gear

* ---------------------------------------------------------------- supply
V_SUPPLY supply 0   {vdd}
R_PKG    supply pkg {r_pkg}
L_PKG    pkg    vdd {l_pkg}

* ---------------------------------------------------------------- block
* The latch outputs come out after the block's own ports, in the order that
* block/study.py asked for them.
XBLOCK vdd 0 vdd_sw wake clk rst_n d_0 d_1 d_2 d_3 y_0 y_1 y_2 y_3
+      qa_0 qa_1 qa_2 qa_3 qb_0 qb_1 qb_2 qb_3 pipeline_block
C_Y_0 y_0 0 {c_out}
C_Y_1 y_1 0 {c_out}
C_Y_2 y_2 0 {c_out}
C_Y_3 y_3 0 {c_out}

.control
set num_threads=1
tran 1p $&stop 0 1p

* ---------------------------------------------------------------- supply figures
* Over the measured cycles only, from the rising clock edge that opens the
* first to the one that closes the last.
let supply_ma = -1e3 * i(v_supply)
let slope     = abs(v(pkg) - v(vdd)) / l_pkg * 1e-6
meas tran top    max   supply_ma from=$&window_start to=$&window_end
meas tran steep  max   slope     from=$&window_start to=$&window_end
meas tran drawn  integ supply_ma from=$&window_start to=$&window_end
meas tran mean   avg   supply_ma from=$&window_start to=$&window_end
let peak_ma          = top
let didt_ma_ns       = steep
let charge_pc        = 1e9 * drawn / cycles_run
let mean_ma          = mean
print peak_ma
print didt_ma_ns
print charge_pc
print mean_ma

* ---------------------------------------------------------------- where
* The first time in the window within 0.1% of each maximum
let near_top   = 0.999 * top
let near_steep = 0.999 * steep
meas tran top_t   when supply_ma=$&near_top rise=1 td=$&window_start
meas tran steep_t when slope=$&near_steep  rise=1 td=$&window_start
let peak_at_ns = 1e9 * top_t
let didt_at_ns = 1e9 * steep_t
print peak_at_ns
print didt_at_ns
.endc
.end
