lpngd_ota slew
* The bias runs throughout; INP steps from VSS to its working level, so OUT
* slews up from its lowest level in the closed-loop gain.

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VINP inp 0 pwl(0 0 1u 0 1.001u {vin})
XOTA inp fb out en vdd 0 lpngd_ota
XGAIN out fb 0 lpngd_gain
CL out 0 5p
.options method=gear

.control
tran 2n 6u
let last = length(time) - 1
let out_start = v(out)[0]
let out_final = v(out)[last]
let low = out_start + 0.2 * (out_final - out_start)
let high = out_start + 0.7 * (out_final - out_start)
meas tran at_low when v(out)=$&low rise=1
meas tran at_high when v(out)=$&high rise=1
let slew_v_per_us = (high - low) / (at_high - at_low) / 1e6
print out_start out_final slew_v_per_us
.endc
.end
