saitrak supply current
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0

.control
set num_threads=1
tran 20u 10m
meas tran supply_mean avg i(vsupply) from=5m to=10m
let idd_ua = -supply_mean*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
