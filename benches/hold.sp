Tiskew hold time of the undriven tiskew_a21oilc_1 output
* ============================================================================
* hold.sp   10% droop of the undriven a21oilc_1 output from each rail
* ============================================================================

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- run length
* The hold runs from tens of nanoseconds (ff, 125 C) to tens of microseconds
* (ff, -40 C), so the transient is sized from a first estimate and not in
* seconds. It runs four times the longer estimate on 4000 steps. A droop
* that has not reached 10% of VDD by then fails its measure and the run.
.param estimates = 4
.param steps     = 4000
.csparam estimates = {estimates}
.csparam steps     = {steps}

* ---------------------------------------------------------------- grip and release
* Each output is held at its rail through a conductance that falls to exactly
* zero over the release ramp, so nothing but the cell is left on it. A switch
* would leave its off-resistance there, whose default 1e12 ohm carries a few
* percent of the leakage. Each rail source takes the grip's current, which is
* the leakage at the rail, and the AC drive gives the capacitance there.
.param grip    = 1m
.param release = 10p
.csparam release = {release}
VGRIP      grip      0 PWL(0 1 {release} 0)
VRAIL_HIGH rail_high 0 {vdd} ac 1
VRAIL_LOW  rail_low  0 0 ac 1

* ---------------------------------------------------------------- driver off
* A1 high with A2 and B1 low turns off both networks. Y is loaded by the cell
* alone, which is the figure that a user scales by the capacitance of the
* net, since added capacitance only lengthens the hold. A receiving gate also
* adds its gate leakage. At ff and -40 C that outweighs its capacitance, and
* one sg13g2_inv_1 input on the schematic cuts the high hold from 19.1 us to
* 8.2 us there, which is still far above the hold at ff and 125 C.
XHIGH      y_high    vdd 0 0 vdd 0 tiskew_a21oilc_1
BGRIP_HIGH rail_high y_high   I = {grip} * v(grip) * (v(rail_high) - v(y_high))
XLOW       y_low     vdd 0 0 vdd 0 tiskew_a21oilc_1
BGRIP_LOW  y_low     rail_low I = {grip} * v(grip) * (v(y_low) - v(rail_low))

.control
set num_threads=1

* ---------------------------------------------------------------- first estimate
op
let supply    = v(vdd)
let high_leak = -i(vrail_high)
let low_leak  = i(vrail_low)

ac lin 1 1meg 1meg
let high_cap   = abs(imag(i(vrail_high))) / (2 * pi * 1meg)
let low_cap    = abs(imag(i(vrail_low))) / (2 * pi * 1meg)
let high_guess = high_cap * 0.1 * op1.supply / op1.high_leak
let low_guess  = low_cap * 0.1 * op1.supply / op1.low_leak
let longest    = high_guess
if low_guess > high_guess
  let longest = low_guess
end
let stop = estimates * longest
let step = stop / steps

* ---------------------------------------------------------------- droop
tran $&step $&stop 0 $&step
let high_mark = 0.9 * v(vdd)[0]
let low_mark  = 0.1 * v(vdd)[0]
meas tran high_droop when v(y_high)=$&high_mark fall=1
meas tran low_droop  when v(y_low)=$&low_mark rise=1
let a21oilc_1_hold_high_us = (high_droop - release) * 1e6
let a21oilc_1_hold_low_us  = (low_droop - release) * 1e6
print a21oilc_1_hold_high_us
print a21oilc_1_hold_low_us
.endc
.end
