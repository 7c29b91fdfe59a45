saitrak power-up with settle held low
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
.param stop_time=1 max_step=1m creep_from=0.5 creep_to=1
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam creep_from={creep_from}
.csparam creep_to={creep_to}
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsource source 0 dc 0

.control
set num_threads=1
op
let out_op = v(out)
print out_op > release_op.txt
tran $&max_step $&stop_time 0 $&max_step
meas tran out_10ms_v find v(out) at=10m
meas tran out_100ms_v find v(out) at=100m
meas tran out_200ms_v find v(out) at=200m
meas tran out_from_v find v(out) at=$&creep_from
meas tran out_to_v find v(out) at=$&creep_to
meas tran out_end_v find v(out) at=$&stop_time
let creep_mv_per_s = (out_to_v - out_from_v)*1e3/(creep_to - creep_from)
echo "creep_mv_per_s = $&creep_mv_per_s"
wrdata release.txt v(out)
.endc
.end
