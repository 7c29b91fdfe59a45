* ideal stand-in for the chain bench: each pseudo_resistor is 1.5 Gohm, and
* the replica draws 37.7 pA from vmid with its drain 0.2 V and gate0 0.2 V
* below vmid; the gates are apart so that a swap shows
.subckt pseudo_resistor a b gate mid
ra a mid 0.75g
rb mid b 0.75g
rgate gate 0 1g
.ends pseudo_resistor

.subckt replica_bias vdd vss ibias vmid trim[2] trim[1] trim[0] settle mid1 mid2 gate0 gate1 gate2
ireplica vmid vss 37.7p
bdrain drain vss v = v(vmid) - 0.2
bgate0 gate0 vss v = v(vmid) - 0.2
vgate1 gate1 vss 0.31
vgate2 gate2 vss 0.32
ribias ibias vdd 1meg
.ends replica_bias
