lpngd_ota closed-loop delay
* The OTA in its drawn gain; the group delay at low frequency is the amplifier
* delay that the network solve counts as tau_amp.

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VINP inp 0 dc {vin} ac 1
XOTA inp fb out en vdd 0 lpngd_ota
XGAIN out fb 0 lpngd_gain
CL out 0 5p

.control
ac dec 200 100 1meg
let delay = -deriv(cph(v(out))) / (2 * pi)
meas ac delay_10k find delay at=10k
meas ac gain_10k find vm(out) at=10k
let tau_amp_ns = delay_10k * 1e9
print tau_amp_ns gain_10k
.endc
.end
