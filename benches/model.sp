lpngd behavioural model against the block
* The block and the model share IN and the TRIM sources, so the code that the
* trim search finds on the block is applied to both. Each has a supply and a
* load of its own, so that the running check reads the block alone.

.param vdd=3.3 tj=27 gd_target_us=-1.0
.csparam tj_value={tj}
.csparam vdd_value={vdd}
.csparam target_value={gd_target_us}

VDD vdd 0 {vdd}
VDDM vdd_model 0 {vdd}
VEN en 0 {vdd}
VIN in 0 dc {vdd/2} ac 1
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd
XMODEL in out_model out_model en trim0 trim1 trim2 trim3 vdd_model 0 lpngd_model
CL out 0 5p
CLM out_model 0 5p

.include $ROOT/benches/running.inc
.include $ROOT/benches/trim_search.inc

.control
* Measure only a running block
if $stage_running = 1
  * Compare group delay at 10 kHz and gain at 1 kHz
  ac dec 200 100 100k
  let gd_block = -deriv(cph(v(out))) / (2 * pi)
  let gd_model = -deriv(cph(v(out_model))) / (2 * pi)
  let gain_block = mag(v(out))
  let gain_model = mag(v(out_model))
  meas ac gd_10k_block find gd_block at=10k
  meas ac gd_10k_model find gd_model at=10k
  meas ac gain_1k_block find gain_block at=1k
  meas ac gain_1k_model find gain_model at=1k
  let gd_error_pct = 100 * (gd_10k_model - gd_10k_block) / gd_10k_block
  let gain_error_pct = 100 * (gain_1k_model - gain_1k_block) / gain_1k_block
  print gd_error_pct gain_error_pct
end
.endc
.end
