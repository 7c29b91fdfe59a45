saitrak release after a 1 ms settle pulse while running
.include $ROOT/benches/fixture.spice
.param step=0
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle_running saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0 pwl(0 0 2.2m 0 2.201m {step})

* the pulse starts from the operating point, with 1 us edges through 1 kohm
vsettle_running settle_drive_running 0 dc 0 pwl(0 0 2m 0 2.001m {vdd} 3m {vdd} 3.001m 0)
rsettle_running settle_drive_running settle_running 1k

.control
set num_threads=1
op
let out_op = v(out)
print out_op > release_op.txt
tran 1u 7m 0 1u
wrdata release.txt v(out)

* second case: a 50 mV input step 0.2 ms into the pulse
alterparam step=0.05
reset
tran 1u 7m 0 1u
wrdata release_step.txt v(out)
.endc
.end
