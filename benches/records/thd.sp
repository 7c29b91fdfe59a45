saitrak distortion at one amplitude and frequency
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
.param amplitude_pp=2m frequency=1k
vsupply vdd 0 {vdd}
vsource source 0 dc 0 sin(0 {amplitude_pp/2} {frequency})

* at least 11 ms and two periods for the high-pass and out's mean to settle,
* then one whole period
.csparam tone={frequency}
.csparam window_start={max(11m, 2/frequency)}
.csparam stop_time={max(11m, 2/frequency) + 1/frequency}
.csparam previous_start={max(11m, 2/frequency) - 1/frequency}
.csparam max_step={min(2u, 1/(500*frequency))}

.control
set num_threads=1
tran $&max_step $&stop_time 0 $&max_step
fourier $&tone v(out) v(source)
let gain_db = db(fourier11[1][1]/fourier12[1][1])
let thd_pct = thd11
let out_mean_v = fourier11[1][0]
echo "gain_db = $&gain_db"
echo "thd_pct = $&thd_pct"
echo "out_mean_v = $&out_mean_v"

* out's mean over the period before the window, against the window's own
meas tran mean_previous avg v(out) from=$&previous_start to=$&window_start
meas tran mean_window avg v(out) from=$&window_start to=$&stop_time
let mean_drift_mv = (mean_window - mean_previous)*1e3
echo "mean_drift_mv = $&mean_drift_mv"
.endc
.end
