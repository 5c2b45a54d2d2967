lpngd output noise from 1 Hz to 100 kHz
* The trim code is searched first, because C shapes the network's noise at
* OUT. onoise_total is the output noise integrated over the sweep.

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
  * Integrate the output noise over the band
  noise v(out) vin dec 20 1 100k
  let vn_out_uv = onoise_total * 1e6
  print vn_out_uv
end
.endc
.end
