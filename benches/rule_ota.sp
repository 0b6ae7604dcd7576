* rule-sized first-pass Miller OTA, open loop, 2 pF load

.include $ROOT/migration/ota_first_pass.spice

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias dc {rule_ota_iref}
xota inp inn out ibias vdd 0 cusp_rule_ota
cload out 0 2p

* input common mode at 0.6 V, ac drive on inp
vcm cm 0 0.6
vin inp cm dc 0 ac 1

* dc servo: inn follows out below about 1e-8 Hz and is ac ground above it
rservo out inn 10meg
cservo inn 0 1

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vdd)
let vout_v = v(out)
let vfirst_v = v(xota.out1)
print idd_ua vout_v vfirst_v

ac dec 40 1 1g
let gain_db = vdb(out)
let phase_deg = 180 / pi * cph(v(out))
meas ac dc_gain_db find gain_db at=1
meas ac phase_dc_deg find phase_deg at=1
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf_deg find phase_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf_deg
print dc_gain_db ugf_mhz pm_deg
.endc

.end
