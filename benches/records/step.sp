saitrak input step while running, with or without a settle pulse from the step
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle_step saitrak
.param step_height=50m settle_level=0 stop_time=60m max_step=1u
.csparam stop_time={stop_time}
.csparam max_step={max_step}
vsupply vdd 0 {vdd}

* the step and the 1 ms pulse start together at 2 ms, each with a 1 us edge
vsource source 0 dc 0 pwl(0 0 2m 0 2.001m {step_height})
vsettle_step settle_drive_step 0 dc 0 pwl(0 0 2m 0 2.001m {settle_level*vdd} 3m {settle_level*vdd} 3.001m 0)
rsettle_step settle_drive_step settle_step 1k

.control
set num_threads=1
op
let out_op = v(out)
print out_op > release_op.txt
tran $&max_step $&stop_time 0 $&max_step
meas tran out_min_v min v(out) from=2m
meas tran out_max_v max v(out) from=2m
meas tran x_min_v min v(xdut.xcore.x) from=2m
meas tran x_max_v max v(xdut.xcore.x) from=2m
meas tran out_end_v find v(out) at=$&stop_time
wrdata release.txt v(out)
.endc
.end
