saitrak supply rejection at 1 khz
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 dc {vdd} ac 0
vsource source 0 dc 0 ac 1

.control
set num_threads=1
ac dec 20 100 10k
meas ac signal_db find vdb(out) at=1k
alter vsource ac = 0
alter vsupply ac = 1
ac dec 20 100 10k
meas ac supply_db find vdb(out) at=1k
let psrr_db = ac1.signal_db - supply_db
echo "psrr_db = $&psrr_db"
.endc
.end
