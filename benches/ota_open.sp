lpngd_ota open-loop gain
* A DC servo holds INN at FB, so the OTA sits at its closed-loop operating
* point while INN is grounded for AC.

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VINP inp 0 dc {vin} ac 1
XOTA inp inn out en vdd 0 lpngd_ota
XGAIN out fb 0 lpngd_gain
CL out 0 5p
RSERVO fb inn 1g
CSERVO inn 0 1
.csparam loop_db = {gain_db}

.control
save all @n.xota.xmp1.nsg13_hv_pmos[ids] @n.xota.xm5.nsg13_hv_pmos[ids] @n.xota.xm7.nsg13_hv_pmos[ids]
save @n.xota.xm6.nsg13_hv_nmos[gm] @n.xota.xmrz.nsg13_hv_nmos[gds]
op
let out_dc = v(out)
let bias_ua = abs(@n.xota.xmp1.nsg13_hv_pmos[ids]) * 1e6
let tail_ua = abs(@n.xota.xm5.nsg13_hv_pmos[ids]) * 1e6
let load_ua = abs(@n.xota.xm7.nsg13_hv_pmos[ids]) * 1e6
let gm6_us = @n.xota.xm6.nsg13_hv_nmos[gm] * 1e6
let rz_kohm = 1e-3 / @n.xota.xmrz.nsg13_hv_nmos[gds]
print out_dc bias_ua tail_ua load_ua gm6_us rz_kohm
ac dec 100 1 100meg
let mag_db = vdb(out)
let phase_deg = cph(v(out)) * 180 / pi
meas ac a0_db find mag_db at=1
meas ac mag_100k find vm(out) at=100k
let gbw_mhz = mag_100k * 0.1
print gbw_mhz
meas ac ugf when mag_db=0 fall=1
let ugf_mhz = ugf / 1e6
print ugf_mhz
meas ac phase_unity find phase_deg at=ugf
let pm_unity_deg = 180 + phase_unity
print pm_unity_deg
meas ac loop_cross when mag_db=$&loop_db fall=1
let loop_cross_mhz = loop_cross / 1e6
print loop_cross_mhz
meas ac phase_loop find phase_deg at=loop_cross
let pm_deg = 180 + phase_loop
print pm_deg
.endc
.end
