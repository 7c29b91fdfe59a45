saitrak input-referred noise
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1

.control
set num_threads=1
* a linear sweep ends exactly on 10 kHz; a decade sweep from 200 Hz stops short of it
noise v(out) vsource lin 981 200 10k 1
setplot noise2
let vn_in_uvrms = inoise_total*1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
print all > noise_summary.txt
.endc
.end
