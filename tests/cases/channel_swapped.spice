* the drawn channel with the first pair's mid and well exchanged, which must
* not pass for the simulated top
.subckt saitrak vdd vss in out vref iref trim[2] trim[1] trim[0] settle
xinput in x out vss input_network
xota vdd vss vfilt x out ibias_ota ota
xchain1 x n gate1 well1 mid1 vss pseudo_resistor
xchain2 n out gate2 mid2 well2 vss pseudo_resistor
xbuffer vdd vss vref vmid vmid ibias_buffer midrail_buffer
xfilter vmid vfilt gate0 settle vss well0 reference_filter
xreplica vdd vss ibias_replica vmid trim[2] trim[1] trim[0] mid1 mid2 gate0 gate1 gate2
+ gate0 well0 well1 well2 replica_bias
xbias vdd vss iref ibias_ota ibias_buffer ibias_replica bias_tree
xsettle x out settle vdd vss vmid settle_switch
.ends saitrak
