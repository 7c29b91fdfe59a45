* ideal stand-in with two loops of known phase margin: the ota loop is a
* gain of 1000 with poles at 1 kHz and 100 kHz around a feedback factor of
* 0.1, the buffer loop a gain of 1000 with poles at 100 Hz and 1 MHz in unity
* feedback; settle changes neither

.subckt saitrak_core vdd vss in out vref iref trim[2] trim[1] trim[0] settle
+ ota_out vmid buffer_inn gate1 gate2 chain_gate1 chain_gate2

* ota loop
ex x vss out vss 0.1
gota o1 vss x vss 1m
rota o1 vss 1meg
cota o1 vss 159.15494p
eota o2 vss o1 vss 1
rota2 o2 ota_out 1k
cota2 ota_out vss 1.5915494n

* buffer loop
gbuffer vss b1 vref buffer_inn 1m
rbuffer b1 vss 1meg
cbuffer b1 vss 1.5915494n
ebuffer b2 vss b1 vss 1
rbuffer2 b2 vmid 10k
cbuffer2 vmid vss 15.915494p

rgate1 gate1 vss 1meg
rgate2 gate2 vss 1meg
.ends saitrak_core
