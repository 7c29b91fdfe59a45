* saitrak channel
.include wires.spice

.subckt saitrak vdd vss in out vref iref trim[2] trim[1] trim[0] settle
xcore vdd vss in out vref iref trim[2] trim[1] trim[0] settle out vmid vmid gate1 gate2 gate1 gate2
+ gate0 gate0 mid1 mid2 mid1 mid2 saitrak_core
.ends saitrak

* the loop breaks are ports here so that the loop, replica loop, midpoint and
* fixed-gate benches can open them; saitrak joins each pair
.subckt saitrak_core vdd vss in out vref iref trim[2] trim[1] trim[0] settle
+ ota_out vmid buffer_inn gate1 gate2 chain_gate1 chain_gate2
+ gate0 replica_gate mid1 mid2 sense_mid1 sense_mid2

* signal path
xinput in x out vss input_network
xota vdd vss vfilt x ota_out ibias_ota ota
xchain1 x n chain_gate1 mid1 well1 vss pseudo_resistor
xchain2 n out chain_gate2 mid2 well2 vss pseudo_resistor

* references
xbuffer vdd vss vref buffer_inn vmid ibias_buffer midrail_buffer
xfilter vmid vfilt gate0 settle vss well0 reference_filter
xreplica vdd vss ibias_replica vmid trim[2] trim[1] trim[0] sense_mid1 sense_mid2 gate0 gate1 gate2
+ replica_gate well0 well1 well2 replica_bias
xbias vdd vss iref ibias_ota ibias_buffer ibias_replica bias_tree
xsettle x out settle vdd vss vmid settle_switch

xwires vss in x n out mid1 mid2 gate0 chain_gate1 chain_gate2 vmid vfilt well0 well1 well2 wires
.ends saitrak_core
