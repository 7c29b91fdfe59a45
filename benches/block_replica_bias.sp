replica_bias bias point at trim code 4
xdut vdd 0 ibias vmid trim2 0 0 mid1 mid2 gate0 gate1 gate2 gate0 well0 well1 well2 replica_bias
vsupply vdd 0 {vdd}
ibias ibias 0 dc 40n
rbias ibias 0 1g
vmid_source vmid_source 0 dc 0.5
rmid vmid_source vmid 1k
vmid1 mid1 0 dc 0.5
vmid2 mid2 0 dc 0.5
vtrim trim2 0 {vdd}

* the channel loads on the shifter outputs and wells
cgate1 gate1 0 300f
cgate2 gate2 0 300f
cwell0 well0 0 160f
cwell1 well1 0 160f
cwell2 well2 0 160f

.control
set num_threads=1
op
let i_f_pa = -i(vmid_source) * 1e12
let replica_vsd_v = v(vmid) - v(xdut.drain)
let gate_high = max(max(v(gate0), v(gate1)), v(gate2))
let gate_low = min(min(v(gate0), v(gate1)), v(gate2))
let gate_spread_mv = (gate_high - gate_low) * 1e3
let well_lift_v = v(well1) - v(mid1)
echo "i_f_pa = $&i_f_pa"
echo "replica_vsd_v = $&replica_vsd_v"
echo "gate_spread_mv = $&gate_spread_mv"
echo "well_lift_v = $&well_lift_v"
.endc
.end
