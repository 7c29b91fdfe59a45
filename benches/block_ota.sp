ota open-loop gain and transconductance
xdut vdd 0 inp inn out ibias ota
vsupply vdd 0 {vdd}
vinp inp 0 dc 0.5 ac 1
ibias ibias 0 dc 0.5u
rbias ibias 0 1g
cload out 0 2.3p

* dc loop through a 1e12 ohm resistor and a 1 F capacitor, so ac sees the open loop
rfeedback out inn 1e12
cfeedback inn 0 1

* second copy with out held at 0.5 V for the short-circuit transconductance
xshort vdd 0 inp 0.5v ammeter ibias_short ota
vhalf 0.5v 0 dc 0.5
vammeter ammeter 0.5v dc 0
ibias_short ibias_short 0 dc 0.5u
rbias_short ibias_short 0 1g

.control
set num_threads=1
op
let ota_out_v = v(out)
let ota_tail_v = v(xdut.tail)
let ota_supply_ua = -i(vsupply) * 1e6 / 2
echo "ota_out_v = $&ota_out_v"
echo "ota_tail_v = $&ota_tail_v"
echo "ota_supply_ua = $&ota_supply_ua"

ac dec 40 0.1 1g
meas ac ota_gain_db find vdb(out) at=1
meas ac ota_ugf_hz when vdb(out)=0 fall=1
let phase_deg = cph(v(out)) * 180 / pi
let gm_magnitude = mag(i(vammeter))
meas ac ota_phase_deg find phase_deg at=$&ota_ugf_hz
meas ac ota_gm_s find gm_magnitude at=1
let ota_gm_us = ota_gm_s * 1e6
echo "ota_gm_us = $&ota_gm_us"
.endc
.end
