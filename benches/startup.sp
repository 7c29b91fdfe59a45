saitrak start-up with settle, then a 1 khz tone
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
.param settle_pulse=1
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsource source 0 dc 0 sin(0 1m 1k 2m)

.control
set num_threads=1
op
let out_op = v(out)
print out_op > startup_op.txt
tran 5u 30m 0 5u
wrdata startup.txt v(out)
.endc
.end
