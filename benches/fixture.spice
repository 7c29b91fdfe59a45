* bench interface around one channel instance named xdut
.include ../spice/saitrak.spice

.param trim_b2=1 trim_b1=0 trim_b0=0
.param settle_dc=0 settle_pulse=0 settle_end=1m

* reference voltage and current
vref_source vref_drive 0 0.5
rref vref_drive vref 1k
iref_source iref 0 0.5u
rref_shunt iref 0 1g

* signal source impedance and load
rsource source in 1k
cload out 0 2p

* static pins through 1 kohm with 1 us edges
vtrim2 trim2_drive 0 {trim_b2*vdd}
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 {trim_b1*vdd}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {trim_b0*vdd}
rtrim0 trim0_drive trim0 1k
vsettle settle_drive 0 dc {settle_dc*vdd} pwl(0 0 10u {settle_pulse*vdd} {settle_end} {settle_pulse*vdd} {settle_end+1u} 0)
rsettle settle_drive settle 1k
