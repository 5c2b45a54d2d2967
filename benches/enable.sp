lpngd enable from a settled power-down
* EN rises at t_en with IN held at VDD/2. The reference is the EN-high
* operating point from its own .op, never the end of the transient, so that a
* bias that never starts cannot pass. The transient starts from the EN-low
* operating point, because the EN source is low at time zero. Gear
* integration keeps the idle start-up nodes from ringing from step to step.

.param vdd=3.3 tj=27 gd_target_us=-1.0 t_en=1u t_stop=41u
.csparam tj_value={tj}
.csparam vdd_value={vdd}
.csparam target_value={gd_target_us}
.csparam en_time={t_en}
.csparam stop_time={t_stop}

VDD vdd 0 {vdd}
VEN en 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en + 10n} {vdd})
VIN in 0 dc {vdd/2} ac 1
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd
CL out 0 5p
.options method=gear

.include $ROOT/benches/trim_search.inc

.control
* Take the reference from the EN-high operating point at the corner
op
let out_ref = v(out)
let idd_ref_ua = -i(vdd) * 1e6
set out_ref_value = "$&out_ref"
set idd_ref_value = "$&idd_ref_ua"
print out_ref idd_ref_ua

* Step EN from the settled power-down
tran 10n $&stop_time 0 20n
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
  let last_$name = max(crossing - en_time, 0) * 1e6
end

* Void the run when it ends away from its EN-high operating point
let out_end = wave_out[$&final]
let idd_end_ua = wave_idd[$&final]
print out_end idd_end_ua
let out_off = abs(out_end - ref_out) gt 0.01 * abs(ref_out)
let idd_low = idd_end_ua lt 0.5 * ref_idd
if out_off
  echo "enable: OUT ends more than 1% off its EN-high operating point"
end
if idd_low
  echo "enable: the supply current ends below half its EN-high value"
end
* A measure past the end of the run fails, and its failure voids the run
if out_off | idd_low
  let past_end = 2 * stop_time
  meas tran enable_end find v(out) at=$&past_end
else
  let settle_us = last_out
  let startup_us = last_idd
  print settle_us startup_us
end
.endc
.end
