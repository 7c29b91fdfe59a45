saitrak ac response
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1

.control
set num_threads=1
op
let tail_vsd_v = v(vdd) - v(xdut.xcore.xota.tail)
let gate1_v = v(xdut.gate1)
let x_v = v(xdut.xcore.x)
let out_v = v(out)
let iref_v = v(iref)
echo "tail_vsd_v = $&tail_vsd_v"
echo "gate1_v = $&gate1_v"
echo "x_v = $&x_v"
echo "out_v = $&out_v"
echo "iref_v = $&iref_v"

ac dec 50 10m 10meg
meas ac gain_1k_db find vdb(out) at=1k
meas ac peak_db max vdb(out)
let threshold = peak_db - 3
meas ac f_hp_hz when vdb(out)=$&threshold rise=1
meas ac f_lp_hz when vdb(out)=$&threshold fall=last
.endc
.end
