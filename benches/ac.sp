lpngd ac response after the delay trim
* The trim code is searched at 27 C, as a production trim would be, and the
* response is then measured at the corner's own temperature tj. The code is
* set with alter on the TRIM sources and never with reset, which would put back
* the corner's temperature.

.param vdd=3.3 tj=27 gd_target_us=-1.0
.csparam tj_value={tj}
.csparam vdd_value={vdd}
.csparam target_value={gd_target_us}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VIN in 0 dc {vdd/2} ac 1
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd
CL out 0 5p

.control
* Search the code at 27 C: one .ac run of three points around 1 kHz for each code
option temp=27
set code = 0
set best_code = 0
set best_error = 1e9
set best_delay = 0
set best_volts = ( 0 0 0 0 )
repeat 16
  let level3 = floor($code / 8)
  let level2 = floor($code / 4) - 2 * level3
  let level1 = floor($code / 2) - 2 * floor($code / 4)
  let level0 = $code - 2 * floor($code / 2)
  let volts3 = level3 * vdd_value
  let volts2 = level2 * vdd_value
  let volts1 = level1 * vdd_value
  let volts0 = level0 * vdd_value
  alter vtrim3 dc = $&volts3
  alter vtrim2 dc = $&volts2
  alter vtrim1 dc = $&volts1
  alter vtrim0 dc = $&volts0
  ac lin 3 990 1010
  let phase = cph(v(out))
  let delay_us = -(phase[2] - phase[0]) / (2 * pi * 20) * 1e6
  let miss = abs(delay_us - target_value)
  echo "trim: code $code, $&delay_us us at 1 kHz"
  * Keep the lower code on a tie, taken as 1 ps so that rounding decides nothing
  if miss < $best_error - 1e-6
    set best_error = "$&miss"
    set best_code = "$code"
    set best_delay = "$&delay_us"
    set best_volts = ( "$&volts3" "$&volts2" "$&volts1" "$&volts0" )
  end
  let next = $code + 1
  set code = "$&next"
end

* Set the code found and return to the corner's temperature; a list counts from 1
let trim_code = $best_code
let gd_1k_trim_us = $best_delay
alter vtrim3 dc = $best_volts[1]
alter vtrim2 dc = $best_volts[2]
alter vtrim1 dc = $best_volts[3]
alter vtrim0 dc = $best_volts[4]
print trim_code gd_1k_trim_us
option temp=$&tj_value

* Measure the response at the corner
ac dec 200 100 10meg
let gd = -deriv(cph(v(out))) / (2 * pi)
let gain_db = vdb(out)
meas ac gd_1k find gd at=1k
meas ac gd_10k find gd at=10k
meas ac gain_1k_db find gain_db at=1k
let gd_1k_us = gd_1k * 1e6
let gd_10k_us = gd_10k * 1e6
print gd_1k_us gd_10k_us gain_1k_db

* The crossing can be missing under a fault, so it is printed only when found
let f_cross = 0
meas ac f_cross when gd=0 rise=1
if f_cross > 0
  let f_cross_khz = f_cross / 1e3
  print f_cross_khz
end
.endc
.end
