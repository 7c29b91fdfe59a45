* ota, extracted by Magic
.subckt ota vdd vss inp inn out ibias
.ends
* pseudo_resistor, extracted by Magic
.subckt pseudo_resistor a b gate well
.ends
* replica_bias, extracted by Magic
.subckt replica_bias vdd vss
.ends
