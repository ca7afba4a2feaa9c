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

* ---------------------------------------------------------------- invh_1
VA_INVH_1_A a_invh_1_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVH_1_A   y_invh_1_a a_invh_1_a vdd 0 tiskew_invh_1
CL_INVH_1_A y_invh_1_a 0 {cl_invh_1_a}

* ---------------------------------------------------------------- invl_1
VA_INVL_1_A a_invl_1_a 0 PWL(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
XINVL_1_A   y_invl_1_a a_invl_1_a vdd 0 tiskew_invl_1
CL_INVL_1_A y_invl_1_a 0 {cl_invl_1_a}

.control
set num_threads=1

* ---------------------------------------------------------------- input capacitance
* The charge over the rising swing runs between two settled states, so the
* placeholder load does not change it.
tran 1p 1n 0 1p
let supply = v(vdd)[0]
meas tran q_invh_1_a integ i(va_invh_1_a) from=0 to=1n
meas tran q_invl_1_a integ i(va_invl_1_a) from=0 to=1n

let invh_1_a_cin_ff  = -q_invh_1_a / supply * 1e15
let invl_1_a_cin_ff  = -q_invl_1_a / supply * 1e15
let invh_1_a_load_ff = 4 * invh_1_a_cin_ff
let invl_1_a_load_ff = 4 * invl_1_a_cin_ff
print invh_1_a_cin_ff invh_1_a_load_ff invl_1_a_cin_ff invl_1_a_load_ff

* ---------------------------------------------------------------- fanout-of-four loads
let load = invh_1_a_load_ff * 1e-15
alterparam cl_invh_1_a = $&load
let load = invl_1_a_load_ff * 1e-15
alterparam cl_invl_1_a = $&load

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

let invh_1_a_fall_ps = t_invh_1_a_fall * 1e12
let invh_1_a_rise_ps = t_invh_1_a_rise * 1e12
let invl_1_a_fall_ps = t_invl_1_a_fall * 1e12
let invl_1_a_rise_ps = t_invl_1_a_rise * 1e12
print invh_1_a_fall_ps invh_1_a_rise_ps invl_1_a_fall_ps invl_1_a_rise_ps
.endc
.end
