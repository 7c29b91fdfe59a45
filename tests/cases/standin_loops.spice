* ideal stand-in with two loops of known phase margin: the ota loop is a
* gain of 1000 with poles at 1 kHz and 100 kHz around a feedback factor of
* 0.1, the buffer loop a gain of 1000 with poles at 100 Hz and 1 MHz in unity
* feedback, and the replica loop a gain of 1000 times the trim weight with
* poles at 10 Hz and 10 kHz in unity feedback; settle changes none of them.
* The midpoints return 0.4 and 0.25 of their shifter inputs

.subckt saitrak_core vdd vss in out vref iref trim[2] trim[1] trim[0] settle
+ ota_out vmid buffer_inn gate1 gate2 chain_gate1 chain_gate2
+ gate0 replica_gate mid1 mid2 sense_mid1 sense_mid2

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

* replica loop, trim weight 0.6 + 0.1 b0 + 0.2 b1 + 0.4 b2
bweight weight vss v = 0.6 + (0.1*v(trim[0]) + 0.2*v(trim[1]) + 0.4*v(trim[2]))/max(v(vdd), 0.1)
breplica vss r1 i = 1m*v(weight)*(v(vref) - v(replica_gate))
rreplica r1 vss 1meg
creplica r1 vss 15.915494n
ereplica r2 vss r1 vss 1
rreplica2 r2 gate0 10k
creplica2 gate0 vss 1.5915494n

* midpoints
emid1 mid1_drive vss sense_mid1 vss 0.4
rmid1 mid1_drive mid1 1k
emid2 mid2_drive vss sense_mid2 vss 0.25
rmid2 mid2_drive mid2 1k

rgate1 gate1 vss 1meg
rgate2 gate2 vss 1meg
.ends saitrak_core
