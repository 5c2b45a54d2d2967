* Settling of OUT and the supply current, shared by the enable and ramp benches
* Reads the transient just run against the EN-high operating point, which the
* including deck keeps in the variables out_ref_value and idd_ref_value. The
* deck names itself in settle_bench, the run in settle_run and the csparam of
* its event time in settle_start. The block sets last_out_RUN and last_idd_RUN
* in us after the event, each 0 where the wave settled before it, and sets
* runs_off to 1 where the run ends with OUT more than 1% off or the supply
* below half its value.

.control
if $stage_running = 1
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
    let last = max(crossing - $settle_start, 0) * 1e6
    set last_{$name}_$settle_run = "$&last"
  end

  * Count a run that ends away from its EN-high operating point
  let out_end = wave_out[$&final]
  let idd_end_ua = wave_idd[$&final]
  print out_end idd_end_ua
  let out_off = abs(out_end - ref_out) gt 0.01 * abs(ref_out)
  let idd_low = idd_end_ua lt 0.5 * ref_idd
  if out_off
    echo "$settle_bench: run $settle_run, OUT ends more than 1% off its EN-high operating point"
  end
  if idd_low
    echo "$settle_bench: run $settle_run, the supply current ends below half its EN-high value"
  end
  if out_off | idd_low
    set runs_off = 1
  end
end
.endc
