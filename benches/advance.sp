lpngd time advance after the delay trim
* The trim code is searched at 27 C as in the ac bench. IN is then driven by
* PWL sources that the control script writes point by point, so the stimulus
* holds no edge that would reach the stage's high-frequency gain.

.param vdd=3.3 tj=27 gd_target_us=-1.0
.param tone_amp=0.06 tone_settle=0.3m tone_record=2m tone_stop={tone_settle + tone_record}
.param pulse_height=0.4 pulse_sigma=60u pulse_hold=0.5m pulse_sigmas=6
.param pulse_centre={pulse_hold + pulse_sigmas * pulse_sigma} pulse_stop={pulse_hold + 2 * pulse_sigmas * pulse_sigma}
.param point_step=1u
.csparam tj_value={tj}
.csparam vdd_value={vdd}
.csparam target_value={gd_target_us}
.csparam tone_amp_value={tone_amp}
.csparam tone_settle_value={tone_settle}
.csparam tone_record_value={tone_record}
.csparam tone_stop_value={tone_stop}
.csparam pulse_height_value={pulse_height}
.csparam pulse_sigma_value={pulse_sigma}
.csparam pulse_centre_value={pulse_centre}
.csparam pulse_stop_value={pulse_stop}
.csparam point_step_value={point_step}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VIN in 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 1 {vdd/2})
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd
CL out 0 5p

.include $ROOT/benches/running.inc
.include $ROOT/benches/trim_search.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Measure only a running stage
if $stage_running = 1
  * Measure GD(1 kHz) and the phase delay at each tone at the corner
  ac dec 200 100 100k
  let gd = -deriv(cph(v(out))) / (2 * pi)
  meas ac gd_1k find gd at=1k
  let gd_1k_us = gd_1k * 1e6
  let phase_delay_us = -cph(v(out)) / (2 * pi * frequency) * 1e6
  let gain = mag(v(out))
  meas ac phase_delay_700_us find phase_delay_us at=700
  meas ac phase_delay_1900_us find phase_delay_us at=1900
  meas ac phase_delay_3700_us find phase_delay_us at=3700
  meas ac phase_delay_6100_us find phase_delay_us at=6100
  meas ac phase_delay_9100_us find phase_delay_us at=9100
  meas ac gain_700 find gain at=700
  meas ac gain_1900 find gain at=1900
  meas ac gain_3700 find gain at=3700
  meas ac gain_6100 find gain at=6100
  meas ac gain_9100 find gain at=9100
  print gd_1k_us
  let tone_record_us = tone_record_value * 1e6
  let pulse_record_us = (pulse_stop_value - tone_settle_value) * 1e6
  print gd_1k_us tone_record_us pulse_record_us > advance.txt

  * Write the tone stimulus, faded in over the settling time
  compose tone_freqs values 700 1900 3700 6100 9100
  compose tone_phases values 0 1.3 2.9 4.4 5.6
  let count = floor(tone_stop_value / point_step_value + 0.5) + 1
  let times = vector(count) * point_step_value
  let wave = 0 * times
  let index = 0
  dowhile index < 5
    let wave = wave + tone_amp_value * sin(2 * pi * tone_freqs[index] * times + tone_phases[index])
    let index = index + 1
  end
  let fade = 0.5 * (1 - cos(pi * times / tone_settle_value)) * (times lt tone_settle_value) + (times ge tone_settle_value)
  let wave = vdd_value / 2 + fade * wave
  let points = vector(2 * count)
  let index = 0
  dowhile index < count
    let points[2 * index] = times[index]
    let points[2 * index + 1] = wave[index]
    let index = index + 1
  end

  * Run the tones and write the record
  alter @vin[pwl] = points
  tran 10n $&tone_stop_value $&tone_settle_value 100n
  linearize v(in) v(out)
  wrdata advance_tone.txt v(in) v(out)
  echo "advance: tone run written"

  * Write the Gaussian pulse after its hold at VDD/2, cut where it lies pulse_sigmas off its centre
  let count = floor(pulse_stop_value / point_step_value + 0.5) + 1
  let times = vector(count) * point_step_value
  let wave = vdd_value / 2 + pulse_height_value * exp(-0.5 * ((times - pulse_centre_value) / pulse_sigma_value) ^ 2)
  let points = vector(2 * count)
  let index = 0
  dowhile index < count
    let points[2 * index] = times[index]
    let points[2 * index + 1] = wave[index]
    let index = index + 1
  end

  * Run the pulse and write the record
  alter @vin[pwl] = points
  tran 10n $&pulse_stop_value $&tone_settle_value 100n
  linearize v(in) v(out)
  wrdata advance_pulse.txt v(in) v(out)
  echo "advance: pulse run written"
end
.endc
.end
