saitrak high-pass corner with fixed and with replica-biased chain gates
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1

* a second channel whose chain gates sit on one fixed voltage; 0.279 V gave
* 251 Hz at tt and 27 C with the drawn chain, in a sweep of 0.278 to 0.284 V;
* its replica outputs are left unloaded
.param gate_fixed=0.279
xfixed vdd 0 in_fixed out_fixed vref iref_fixed trim2 trim1 trim0 settle
+ out_fixed vmid_fixed vmid_fixed gate1_free gate2_free gate_fixed gate_fixed
+ gate0_fixed gate0_fixed mid1_fixed mid2_fixed mid1_fixed mid2_fixed saitrak_core
vgate_fixed gate_fixed_drive 0 {gate_fixed}
rgate_fixed gate_fixed_drive gate_fixed 1k
iref_fixed_source iref_fixed 0 0.5u
rref_fixed_shunt iref_fixed 0 1g
rsource_fixed source in_fixed 1k
cload_fixed out_fixed 0 2p

.control
set num_threads=1
ac dec 50 10m 10meg
* corners where the gain falls 3 dB below 40 dB
meas ac f_hp_replica_hz when vdb(out)=37 rise=1
meas ac f_hp_fixed_hz when vdb(out_fixed)=37 rise=1
.endc
.end
