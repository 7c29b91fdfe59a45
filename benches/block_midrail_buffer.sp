midrail_buffer offset and unity-gain loop
xdut vdd 0 inp inn out ibias midrail_buffer
vsupply vdd 0 {vdd}
vref_source vref_drive 0 dc 0.5
rref vref_drive inp 1k
ibias ibias 0 dc 0.2u
rbias ibias 0 1g
cload out 0 3.5p

* loop closed from out to inn through the double-injection probe
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
op
let offset_mv = (v(out) - v(inp))*1e3
let i_supply_ua = -i(vsupply)*1e6
echo "offset_mv = $&offset_mv"
echo "i_supply_ua = $&i_supply_ua"

alter vprobe ac = 1
ac dec 40 1 100meg
let x1 = v(inn)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
let sum = ac1.x1 - i(vprobe)
let loop_gain = -sum/(1 + sum)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
meas ac crossing_buffer_hz when loop_db=0 fall=1
meas ac phase_buffer_deg find loop_phase at=crossing_buffer_hz
let pm_buffer_deg = 180 + phase_buffer_deg
echo "pm_buffer_deg = $&pm_buffer_deg"
.endc
.end
