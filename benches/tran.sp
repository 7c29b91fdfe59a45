saitrak 1 khz tone, 2 mVpp
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0 sin(0 1m 1k)

.control
set num_threads=1
tran 2u 12m 0 2u
* fourier takes the last period, 11 to 12 ms
fourier 1k v(out) v(source)
let gain_db = db(fourier11[1][1]/fourier12[1][1])
let thd_pct = thd11
echo "gain_db = $&gain_db"
echo "thd_pct = $&thd_pct"
.endc
.end
