* ideal stand-in for the channel with known answers: -100 gain, a first-order
* high-pass at 250 Hz scaled by the trim code as the product's I_F is, a
* first-order low-pass at 10 kHz, a cubic term for 1 % third harmonic at
* 1 mV in, -40 dB from vdd to out and 10 uA from vdd; settle adds 50 mV to out
* that decays with 0.1 ms once settle falls; resistors are noiseless so that
* only the bench's 1 kohm source makes noise

.subckt saitrak vdd vss in out vref iref trim[2] trim[1] trim[0] settle
xcore vdd vss in out vref iref trim[2] trim[1] trim[0] settle out vmid vmid gate1 gate2 gate1 gate2
+ gate0 gate0 mid1 mid2 mid1 mid2 saitrak_core
.ends saitrak

.subckt saitrak_core vdd vss in out vref iref trim[2] trim[1] trim[0] settle
+ ota_out vmid buffer_inn gate1 gate2 chain_gate1 chain_gate2
+ gate0 replica_gate mid1 mid2 sense_mid1 sense_mid2

* trim weight 0.6 + 0.1 b0 + 0.2 b1 + 0.4 b2 from the pins at 0 or vdd
bweight weight vss v = 0.6 + (0.1*v(trim[0]) + 0.2*v(trim[1]) + 0.4*v(trim[2]))/max(v(vdd), 0.1)

* high-pass: 1 nF into a conductance of 2 pi 250 Hz 1 nF (1.5708 uS) times
* the weight
chp in x 1n
bhp x vss i = v(x)*1.5707963e-6*v(weight)

* gain, distortion and supply coupling, then the low-pass at the ota output
* settle bump: 0.1 ms decay
bsettle bump_drive vss v = 0.05*v(settle)/max(v(vdd), 0.1)
rbump bump_drive bump 100k noisy=0
cbump bump vss 1n

bgain raw vss v = -100*v(x) - 4e6*v(x)*v(x)*v(x) + 0.01*(v(vdd) - 1.8) + v(bump)
rlp raw ota_out 1k noisy=0
clp ota_out vss 15.915494n

* a loop for the loop bench: the buffer as a two-pole amplifier
gbuffer vss bout vref buffer_inn 1m
rbuffer bout vss 1meg noisy=0
cbuffer bout vss 1.5915494n
ebuffer vmid vss bout vss 1
rvmid vmid vss 1meg noisy=0

* readings for the ac bench and the supply current
xota vdd vss ota_reading
vgate1 gate1 vss 0.3
vgate2 gate2 vss 0.3
isupply vdd vss 10u
.ends saitrak_core

.subckt ota_reading vdd vss
vtail tail vss 1.3
.ends ota_reading
