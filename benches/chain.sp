saitrak chain resistance at zero bias
* the chain and its replica bias alone, between two 0.50 V nodes; the
* resistance comes from a 2 mV step, and i_f_pa is the replica current drawn
* from vmid

.param trim_b2=1 trim_b1=0 trim_b0=0
vsupply vdd 0 {vdd}
ibias_source ibias 0 40n
ribias_shunt ibias 0 1g
vmid_source vmid_drive 0 0.5
rmid vmid_drive vmid 1k
vtrim2 trim2 0 {trim_b2*vdd}
vtrim1 trim1 0 {trim_b1*vdd}
vtrim0 trim0 0 {trim_b0*vdd}

xreplica vdd 0 ibias vmid trim2 trim1 trim0 mid1 mid2 gate0 gate1 gate2 gate0 well0 well1 well2 replica_bias
xchain1 left n gate1 mid1 well1 0 pseudo_resistor
xchain2 n right gate2 mid2 well2 0 pseudo_resistor
vleft left 0 0.5
vright right 0 0.5

.control
set num_threads=1
dc vleft 0.499 0.501 0.002
let r_chain_ohm = abs(0.002/(i(vright)[1] - i(vright)[0]))
let i_f_pa = -i(vmid_source)[1]*1e12
let replica_vsd_v = v(vmid)[1] - v(xreplica.drain)[1]
let replica_vsg_v = v(vmid)[1] - v(gate0)[1]
let well_lift_v = v(well1)[1] - v(mid1)[1]
let gate1_v = v(gate1)[1]
let gate2_v = v(gate2)[1]
echo "r_chain_ohm = $&r_chain_ohm"
echo "i_f_pa = $&i_f_pa"
echo "replica_vsd_v = $&replica_vsd_v"
echo "replica_vsg_v = $&replica_vsg_v"
echo "gate1_v = $&gate1_v"
echo "gate2_v = $&gate2_v"
echo "well_lift_v = $&well_lift_v"
.endc
.end
