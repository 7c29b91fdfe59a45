saitrak ac response of the whole drawn channel
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 10m 10meg
meas ac gain_1k_db find vdb(out) at=1k
meas ac peak_db max vdb(out)
let threshold = peak_db - 3
meas ac f_hp_hz when vdb(out)=$&threshold rise=1
meas ac f_lp_hz when vdb(out)=$&threshold fall=last
.endc
.end
