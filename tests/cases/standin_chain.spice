* ideal stand-in for the chain bench: each pseudo_resistor is 1.5 Gohm, and
* the replica draws 37.7 pA from vmid with its drain 0.2 V and gate0 0.2 V
* below vmid; the gates and the wells are apart so that a swap shows
.subckt pseudo_resistor a b gate mid well vss
ra a mid 0.75g
rb mid b 0.75g
rgate gate 0 1g
.ends pseudo_resistor

.subckt replica_bias vdd vss ibias vmid trim[2] trim[1] trim[0] mid1 mid2 gate0 gate1 gate2
+ replica_gate well0 well1 well2
ireplica vmid vss 37.7p
bdrain drain vss v = v(vmid) - 0.2
bgate0 gate0 vss v = v(vmid) - 0.2
vgate1 gate1 vss 0.31
vgate2 gate2 vss 0.32
bwell1 well1 vss v = v(mid1) + 0.09
bwell2 well2 vss v = v(mid2) + 0.08
bwell0 well0 vss v = v(vmid) + 0.09
ribias ibias vdd 1meg
.ends replica_bias
