Tiskew inverter trip points against the kit inverter
* ============================================================================
* trip.sp   switching points of the Tiskew and kit inverters
* ============================================================================

VDD vdd 0 {vdd}
VA  a   0 0

* ---------------------------------------------------------------- inverters
* one input sweep drives them all
XINVH_1 invh_1 a vdd 0 tiskew_invh_1
XINVL_1 invl_1 a vdd 0 tiskew_invl_1
XINV_1  inv_1  a vdd 0 sg13g2_inv_1
XINVH_4 invh_4 a vdd 0 tiskew_invh_4
XINVL_4 invl_4 a vdd 0 tiskew_invl_4
XINV_4  inv_4  a vdd 0 sg13g2_inv_4

.dc VA 0 {vdd} 1m

.control
set num_threads=1
run

* ---------------------------------------------------------------- trip points
* input voltage at which the output equals the input, between 1 mV steps
meas dc invh_1_trip_v when v(invh_1)=v(a)
meas dc invl_1_trip_v when v(invl_1)=v(a)
meas dc inv_1_trip_v  when v(inv_1)=v(a)
meas dc invh_4_trip_v when v(invh_4)=v(a)
meas dc invl_4_trip_v when v(invl_4)=v(a)
meas dc inv_4_trip_v  when v(inv_4)=v(a)

let invh_1_trip_mv = 1000 * invh_1_trip_v
let invl_1_trip_mv = 1000 * invl_1_trip_v
let inv_1_trip_mv  = 1000 * inv_1_trip_v
print invh_1_trip_mv invl_1_trip_mv inv_1_trip_mv
let invh_4_trip_mv = 1000 * invh_4_trip_v
let invl_4_trip_mv = 1000 * invl_4_trip_v
let inv_4_trip_mv  = 1000 * inv_4_trip_v
print invh_4_trip_mv invl_4_trip_mv inv_4_trip_mv

* ---------------------------------------------------------------- against the kit
let invh_1_above_kit_mv = invh_1_trip_mv - inv_1_trip_mv
let invl_1_below_kit_mv = inv_1_trip_mv - invl_1_trip_mv
print invh_1_above_kit_mv invl_1_below_kit_mv
let invh_4_above_kit_mv = invh_4_trip_mv - inv_4_trip_mv
let invl_4_below_kit_mv = inv_4_trip_mv - invl_4_trip_mv
print invh_4_above_kit_mv invl_4_below_kit_mv
.endc
.end
