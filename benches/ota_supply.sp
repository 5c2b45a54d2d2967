lpngd_ota supply current
* The OTA runs in its closed-loop gain; the current into VDD is read with EN
* high and with EN low, and the start-up branch's currents and nodes with EN high.

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VINP inp 0 {vin}
XOTA inp fb out en vdd 0 lpngd_ota
XGAIN out fb 0 lpngd_gain
CL out 0 5p

.control
save all @n.xota.xmk.nsg13_hv_nmos[ids] @n.xota.xmsd.nsg13_hv_pmos[ids] @n.xota.xmsn.nsg13_hv_nmos[ids]
op
let idd_on_ua = -i(vdd) * 1e6
let out_on = v(out)
let kick_na = abs(@n.xota.xmk.nsg13_hv_nmos[ids]) * 1e9
let leak_na = abs(@n.xota.xmsd.nsg13_hv_pmos[ids]) * 1e9
let sense_na = abs(@n.xota.xmsn.nsg13_hv_nmos[ids]) * 1e9
let lk_v = v(xota.lk)
let vnc_v = v(xota.vnc)
let kick_v = v(xota.kick)
print idd_on_ua out_on kick_na leak_na sense_na lk_v vnc_v kick_v
alter ven dc = 0
op
let idd_off_ua = -i(vdd) * 1e6
let out_off = v(out)
print idd_off_ua out_off
.endc
.end
