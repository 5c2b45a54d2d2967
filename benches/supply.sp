lpngd supply current with EN high and EN low
* IN stays at VDD/2 in power-down, so the current that IN still drives into the
* network is counted with the current into VDD. Both count by size, so that a
* current returned through IN cannot cancel one drawn from VDD.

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
XDUT in out out en trim0 trim1 trim2 trim3 vdd 0 lpngd
CL out 0 5p

.include $ROOT/benches/running.inc

.control
* Measure only a running stage
if $stage_running = 1
  op
  let idd_on_ua = -i(vdd) * 1e6
  print idd_on_ua
  alter ven dc = 0
  op
  let idd_off_ua = (abs(i(vdd)) + abs(i(vin))) * 1e6
  print idd_off_ua
end
.endc
.end
