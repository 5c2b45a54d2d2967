lpngd enable from a settled power-down, from a supply ramp and after a short power-down
* First EN rises at t_en with IN held at VDD/2, from the EN-low operating
* point, because the EN source is low at time zero. Then VDD ramps from 0 in
* t_ramp with EN tied to it and IN at half of it, as a sensor on the same
* supply would hold IN, from all nodes at 0 V. Last, EN falls at t_pulse
* for t_low and rises again, from the running stage. The reference of every run
* is the EN-high operating point from its own .op, never the end of a
* transient, so that a bias that never starts cannot pass. Gear integration
* keeps the idle start-up nodes from ringing from step to step.

.param vdd=3.3 tj=27 gd_target_us=-1.0 t_en=1u t_stop=41u t_ramp=10u t_ramp_stop=40u
.param t_pulse=5u t_low=1u t_restart_stop=40u
.csparam tj_value={tj}
.csparam vdd_value={vdd}
.csparam target_value={gd_target_us}
.csparam en_time={t_en}
.csparam stop_time={t_stop}
.csparam ramp_time={t_ramp}
.csparam ramp_stop_time={t_ramp_stop}
.csparam pulse_time={t_pulse}
.csparam low_time={t_low}
.csparam restart_time={t_pulse + t_low}
.csparam restart_stop_time={t_restart_stop}

VDD vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
VEN en 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en + 10n} {vdd})
VIN in 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 1 {vdd/2})
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd
CL out 0 5p
.options method=gear

.include $ROOT/benches/running.inc
.include $ROOT/benches/trim_search.inc

.control
* Measure only a running stage
if $stage_running = 1
  * Take the reference from the EN-high operating point at the corner
  op
  let out_ref = v(out)
  let idd_ref_ua = -i(vdd) * 1e6
  set out_ref_value = "$&out_ref"
  set idd_ref_value = "$&idd_ref_ua"
  print out_ref idd_ref_ua

  * Run the EN step, the supply ramp with EN tied to VDD, and the short power-down
  set runs_off = 0
  foreach run 1 2 3
    if $run = 1
      set start = en_time
      tran 10n $&stop_time 0 20n
    end
    if $run = 2
      set start = ramp_time
      let ramp = ramp_time
      let half = vdd_value / 2
      alter @vdd[pwl] = [ 0 0 $&ramp $&vdd_value ]
      alter @ven[pwl] = [ 0 0 $&ramp $&vdd_value ]
      alter @vin[pwl] = [ 0 0 $&ramp $&half ]
      tran 10n $&ramp_stop_time 0 20n
    end
    if $run = 3
      set start = restart_time
      let fall = pulse_time + 2n
      let rise = restart_time + 2n
      let half = vdd_value / 2
      alter @vdd[pwl] = [ 0 $&vdd_value 1 $&vdd_value ]
      alter @vin[pwl] = [ 0 $&half 1 $&half ]
      alter @ven[pwl] = [ 0 $&vdd_value $&pulse_time $&vdd_value $&fall 0 $&restart_time 0 $&rise $&vdd_value ]
      tran 1n $&restart_stop_time 0 20n
    end
    let wave_out = v(out)
    let wave_idd = -i(vdd) * 1e6
    let ref_out = $out_ref_value
    let ref_idd = $idd_ref_value
    let index = vector(length(time))
    let final = length(time) - 1

    * Find the last time each wave lies outside 1% of its reference
    foreach name out idd
      let band = 0.01 * abs(ref_$name)
      let error = abs(wave_$name - ref_$name)
      let outside = error gt band
      let k = vecmax(index * outside)
      let crossing = time[$&final]
      if k lt final
        let k1 = k + 1
        let e0 = error[$&k]
        let e1 = error[$&k1]
        let t0 = time[$&k]
        let t1 = time[$&k1]
        let crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
      end
      let last = max(crossing - $start, 0) * 1e6
      set last_{$name}_$run = "$&last"
    end

    * Count a run that ends away from its EN-high operating point
    let out_end = wave_out[$&final]
    let idd_end_ua = wave_idd[$&final]
    print out_end idd_end_ua
    let out_off = abs(out_end - ref_out) gt 0.01 * abs(ref_out)
    let idd_low = idd_end_ua lt 0.5 * ref_idd
    if out_off
      echo "enable: run $run, OUT ends more than 1% off its EN-high operating point"
    end
    if idd_low
      echo "enable: run $run, the supply current ends below half its EN-high value"
    end
    if out_off | idd_low
      set runs_off = 1
    end
  end

  * A measure past the end of the run fails, and its failure voids the run
  if $runs_off = 1
    let past_end = 2 * restart_stop_time
    meas tran enable_end find v(out) at=$&past_end
  else
    let settle_us = $last_out_1
    let startup_us = $last_idd_1
    let settle_ramp_us = $last_out_2
    let settle_restart_us = $last_out_3
    print settle_us startup_us settle_ramp_us settle_restart_us
  end
end
.endc
.end
