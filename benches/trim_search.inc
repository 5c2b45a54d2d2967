* Delay trim search at 27 C, shared by the benches that depend on C
* The code is set with alter on the TRIM sources and never with reset, which
* would put back the corner's temperature. The including deck defines the
* csparams vdd_value, target_value and tj_value and the sources VTRIM0 to VTRIM3.

.control
* Search only on a running stage
if $stage_running = 1
  * Run three .ac points around 1 kHz for each code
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
end
.endc
