lpngd start-up after a supply ramp
* VDD ramps from 0 in t_ramp with EN tied to it and IN at half of it, as a
* sensor on the same supply would hold IN, from all nodes at 0 V. The
* reference is the EN-high operating point from its own .op, never the end of
* the transient, so that a bias that never starts cannot pass. Gear
* integration keeps the idle start-up nodes from ringing.

.param vdd=3.3 tj=27 gd_target_us=-1.0 t_ramp=10u t_after=30u
.csparam tj_value={tj}
.csparam vdd_value={vdd}
.csparam target_value={gd_target_us}
.csparam ramp_time={t_ramp}
.csparam ramp_stop_time={t_ramp + t_after}

VDD vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
VEN en 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
VIN in 0 dc {vdd/2} ac 1 pwl(0 0 {t_ramp} {vdd/2})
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
* Take the reference from the EN-high operating point at the corner, then ramp
if $stage_running = 1
  op
  let out_ref = v(out)
  let idd_ref_ua = -i(vdd) * 1e6
  set out_ref_value = "$&out_ref"
  set idd_ref_value = "$&idd_ref_ua"
  print out_ref idd_ref_ua
  set runs_off = 0
  set settle_bench = ramp
  set settle_run = 1
  set settle_start = ramp_time
  tran 10n $&ramp_stop_time 0 20n
  set ramp_plot = "$curplot"
end
.endc

.include $ROOT/benches/settle.inc

.control
* A measure past the end of the run fails, and its failure voids the run
if $stage_running = 1
  if $runs_off = 1
    let past_end = 2 * ramp_stop_time
    meas tran ramp_end find v(out) at=$&past_end
  else
    let settle_ramp_us = $last_out_1
    let startup_ramp_us = $last_idd_1
    print settle_ramp_us startup_ramp_us
  end

  * Write the ramp for the datasheet, once every figure is printed
  setplot $ramp_plot
  set wr_singlescale
  set wr_vecnames
  option numdgt=6
  let supply_ua = -i(vdd) * 1e6
  wrdata ramp.txt v(vdd) v(out) supply_ua
end
.endc
.end
