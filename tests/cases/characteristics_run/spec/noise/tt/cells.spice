.subckt ota vdd vss inp inn out ibias
.ends
.subckt pseudo_resistor a b gate well
.ends
.subckt replica_bias vdd vss
.ends
