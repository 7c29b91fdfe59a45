saitrak midpoint loop, broken at each level shifter input
* the shifter input is a gate, so driving it from a source and reading the
* midpoint gives the return ratio; the 1e12 H choke keeps the operating point
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle out vmid vmid gate1 gate2 gate1 gate2
+ gate0 gate0 mid1 mid2 sense_mid1 sense_mid2 saitrak_core
vsupply vdd 0 {vdd}
vsource source 0 dc 0

lbreak1 mid1 sense_mid1 1e12
cbreak1 sense_mid1 drive1 1
vdrive1 drive1 0 dc 0 ac 0
lbreak2 mid2 sense_mid2 1e12
cbreak2 sense_mid2 drive2 1
vdrive2 drive2 0 dc 0 ac 0

.control
set num_threads=1
alter vdrive1 ac = 1
ac dec 20 1 10meg
let ratio = vm(mid1)/vm(sense_mid1)
meas ac midpoint1_return max ratio
meas ac midpoint1_peak_hz max_at ratio
set first = $&midpoint1_return
alter vdrive1 ac = 0
alter vdrive2 ac = 1
ac dec 20 1 10meg
let ratio = vm(mid2)/vm(sense_mid2)
meas ac midpoint2_return max ratio
meas ac midpoint2_peak_hz max_at ratio
let midpoint_return = ($first + midpoint2_return + abs($first - midpoint2_return))/2
echo "midpoint_return = $&midpoint_return"
.endc
.end
