* Running-stage check, shared by every bench
* A bias caught in its zero-current state leaves OUT near VSS and the supply
* at a few uA, and its .op converges without an error. Every bench therefore
* checks the EN-high operating point at 27 C, where the trim is searched, and
* at the corner's temperature before it measures anything. OUT must lie within
* 10% of VDD/2 and the supply current must clear the floor, which lies between
* the dead bias (2 to 7 uA) and the running stage's lowest over mismatch. A
* stage that fails leaves the variable stage_running at 0, which every
* measuring block tests, and a measure past the end of a short transient fails
* and voids the run. The including deck defines the csparams vdd_value and
* tj_value, the source VDD and the node out, and holds EN high in its dc value.

.param idd_floor_ua=11
.csparam floor_value={idd_floor_ua}

.control
set stage_running = 0
set checks_passed = 0
foreach check_temp 27 $&tj_value
  option temp=$check_temp
  op

  * Start from failing values, so that a missing or undefined one cannot pass
  let out_dc = 1e30
  let idd_dc_ua = -1e30
  let out_dc = v(out)
  let idd_dc_ua = -i(vdd) * 1e6
  print out_dc idd_dc_ua
  let centred = 0
  let supplied = 0
  let centred = abs(out_dc - vdd_value / 2) le 0.1 * vdd_value / 2
  let supplied = (idd_dc_ua ge floor_value) & (idd_dc_ua lt 1e6)
  if centred & supplied
    let passed = $checks_passed + 1
    set checks_passed = "$&passed"
  else
    echo "running: at $check_temp C OUT sits at $&out_dc V and the supply at $&idd_dc_ua uA, so the stage is not running"
  end

  * Drop the plot, so that an .op that fails next cannot be read in its place
  destroy $curplot
end
option temp=$&tj_value

* Void the run of a stage that is not running
if $checks_passed = 2
  set stage_running = 1
else
  tran 1n 2n
  meas tran stage_running find v(out) at=1
end
.endc
