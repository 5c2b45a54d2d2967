lpngd loop gain by double injection between OUT and SENSE
* The loop is broken between OUT and SENSE, where neither side is a low
* impedance against the other, so a voltage and then a current are injected
* there and the loop gain is T = (Tv*Ti - 1) / (Tv + Ti + 2) (Middlebrook's
* double injection). The trim stays at code 0, because C lies outside the loop.

.param vdd=3.3 tj=27
.csparam tj_value={tj}
.csparam vdd_value={vdd}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VIN in 0 {vdd/2}
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
XDUT in out sense en trim0 trim1 trim2 trim3 vdd 0 lpngd
CL out 0 5p
VPROBE out sense dc 0 ac 1
IPROBE 0 sense dc 0 ac 0

.include $ROOT/benches/running.inc

.control
* Measure only a running stage
if $stage_running = 1
  * Inject a voltage in series with the loop
  ac dec 50 10 100meg
  let tv = -v(out) / v(sense)
  set voltage_plot = "$curplot"

  * Inject a current into SENSE
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 10 100meg
  let ti = -i(vprobe) / (i(vprobe) + 1)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac lg_1k_db find loop_db at=1k
  print lg_1k_db

  * The loop may never reach unity under a fault, so its crossing is printed only when found
  let ugf = 0
  meas ac ugf when loop_db=0 fall=1
  if ugf > 0
    meas ac pm find loop_deg at=$&ugf
    let ugf_mhz = ugf / 1e6
    let pm_deg = 180 + pm
    print ugf_mhz pm_deg
  end
end
.endc
.end
