bias_tree branch currents
xdut vdd 0 iref ota buffer replica bias_tree
vsupply vdd 0 {vdd}
iref_source iref 0 0.5u
rref_shunt iref 0 1g

* outputs at the levels they sit at in the channel at tt, which follow vdd
vota_level ota_level 0 {vdd-0.99}
vota ota_level ota dc 0
vbuffer_level buffer_level 0 {vdd-0.72}
vbuffer buffer_level buffer dc 0
vreplica_level replica_level 0 {vdd-0.73}
vreplica replica_level replica dc 0

.control
set num_threads=1
op
let i_ota_ua = i(vota)*1e6
let i_buffer_ua = i(vbuffer)*1e6
let i_replica_na = i(vreplica)*1e9
let i_supply_ua = -i(vsupply)*1e6
let iref_v = v(iref)
echo "i_ota_ua = $&i_ota_ua"
echo "i_buffer_ua = $&i_buffer_ua"
echo "i_replica_na = $&i_replica_na"
echo "i_supply_ua = $&i_supply_ua"
echo "iref_v = $&iref_v"
.endc
.end
