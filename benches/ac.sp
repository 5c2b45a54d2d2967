lpngd ac response after the delay trim
* The trim code is searched at 27 C, as a production trim would be, and the
* response is then measured at the corner's own temperature tj.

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

.include $ROOT/benches/running.inc
.include $ROOT/benches/trim_search.inc

.control
* Measure only a running stage
if $stage_running = 1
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

  * Write the sweep for the datasheet, once every figure is printed
  set wr_singlescale
  set wr_vecnames
  option numdgt=6
  let group_delay_us = gd * 1e6
  wrdata ac.txt group_delay_us gain_db
end
.endc
.end
