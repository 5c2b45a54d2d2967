lpngd enable from a settled power-down and after a short power-down
* First EN rises at t_en with IN held at VDD/2, from the EN-low operating
* point, because the EN source is low at time zero. Then EN falls at t_pulse
* for t_low and rises again, from the running stage. The reference of both runs
* is the EN-high operating point from its own .op, never the end of a
* transient, so that a bias that never starts cannot pass. The supply ramp has
* a bench of its own, so that a stage that fails to start after a ramp cannot
* void these figures. Gear integration keeps the idle start-up nodes from
* ringing from step to step.

.param vdd=3.3 tj=27 gd_target_us=-1.0 t_en=1u t_stop=41u
.param t_pulse=5u t_low=1u t_restart_stop=40u
.csparam tj_value={tj}
.csparam vdd_value={vdd}
.csparam target_value={gd_target_us}
.csparam en_time={t_en}
.csparam stop_time={t_stop}
.csparam pulse_time={t_pulse}
.csparam restart_time={t_pulse + t_low}
.csparam restart_stop_time={t_restart_stop}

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

.include $ROOT/benches/running.inc
.include $ROOT/benches/trim_search.inc

.control
* Take the reference from the EN-high operating point at the corner, then step EN
if $stage_running = 1
  op
  let out_ref = v(out)
  let idd_ref_ua = -i(vdd) * 1e6
  set out_ref_value = "$&out_ref"
  set idd_ref_value = "$&idd_ref_ua"
  print out_ref idd_ref_ua
  set runs_off = 0
  set settle_bench = enable
  set settle_run = 1
  set settle_start = en_time
  tran 10n $&stop_time 0 20n
  set enable_plot = "$curplot"
end
.endc

.include $ROOT/benches/settle.inc

.control
* Drop EN for t_low from the running stage and restart
if $stage_running = 1
  let fall = pulse_time + 2n
  let rise = restart_time + 2n
  alter @ven[pwl] = [ 0 $&vdd_value $&pulse_time $&vdd_value $&fall 0 $&restart_time 0 $&rise $&vdd_value ]
  set settle_run = 2
  set settle_start = restart_time
  tran 1n $&restart_stop_time 0 20n
end
.endc

.include $ROOT/benches/settle.inc

.control
* A measure past the end of the run fails, and its failure voids the run
if $stage_running = 1
  if $runs_off = 1
    let past_end = 2 * restart_stop_time
    meas tran enable_end find v(out) at=$&past_end
  else
    let settle_us = $last_out_1
    let startup_us = $last_idd_1
    let settle_restart_us = $last_out_2
    print settle_us startup_us settle_restart_us
  end

  * Write the first run for the datasheet, once every figure is printed
  setplot $enable_plot
  set wr_singlescale
  set wr_vecnames
  option numdgt=6
  let supply_ua = -i(vdd) * 1e6
  wrdata enable.txt v(en) v(out) supply_ua
end
.endc
.end
