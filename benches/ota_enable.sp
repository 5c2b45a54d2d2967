lpngd_ota enable
* EN rises at 1 us with the OTA in its closed-loop gain. The reference is the
* EN-high operating point, from the DC value of the EN source; the transient
* starts from EN low. Gear integration keeps the idle start-up nodes from
* ringing from step to step, which trapezoidal integration does here.

VDD vdd 0 {vdd}
VEN en 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
VINP inp 0 {vin}
XOTA inp fb out en vdd 0 lpngd_ota
XGAIN out fb 0 lpngd_gain
CL out 0 5p
.options method=gear

.control
op
let out_ref = v(out)
let idd_ref_ua = -i(vdd) * 1e6
set out_ref_value = $&out_ref
set idd_ref_value = $&idd_ref_ua
print out_ref idd_ref_ua

tran 10n 21u
let idd_ua = -i(vdd) * 1e6
let last = length(time) - 1
let idd_start_ua = idd_ua[0]
let idd_end_ua = idd_ua[last]
let out_end = v(out)[last]
print idd_start_ua idd_end_ua out_end
let idd_ratio = idd_end_ua / $idd_ref_value
let out_error_pct = 100 * (out_end - $out_ref_value) / $out_ref_value
print idd_ratio out_error_pct
let out_90 = 0.9 * $out_ref_value
if out_end > out_90
  meas tran out_up when v(out)=$&out_90 rise=1
  let rise_90_us = (out_up - 1u) * 1e6
  print rise_90_us
end
.endc
.end
