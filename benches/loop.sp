saitrak loop gains by double injection
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle ota_out vmid buffer_inn gate1 gate2 gate1 gate2
+ gate0 gate0 mid1 mid2 mid1 mid2 saitrak_core
vsupply vdd 0 {vdd}
vsource source 0 dc 0

* ota loop broken between the ota output and out
vprobe_ota out ota_out dc 0 ac 0
iprobe_ota 0 out dc 0 ac 0

* buffer loop broken between vmid and the buffer's inverting input
vprobe_buffer buffer_inn vmid dc 0 ac 0
iprobe_buffer 0 buffer_inn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal operation
alter vprobe_ota ac = 1
ac dec 40 10m 100meg
let x1 = v(out)
alter vprobe_ota ac = 0
alter iprobe_ota ac = 1
ac dec 40 10m 100meg
let x1 = ac1.x1
let i2 = -i(vprobe_ota)
wrdata loop_ota.txt x1 i2

alter iprobe_ota ac = 0
alter vprobe_buffer ac = 1
ac dec 40 10m 100meg
let x1 = v(buffer_inn)
alter vprobe_buffer ac = 0
alter iprobe_buffer ac = 1
ac dec 40 10m 100meg
let x1 = ac3.x1
let i2 = -i(vprobe_buffer)
wrdata loop_buffer.txt x1 i2

* ota loop while settle is high and the reset switch ties x to out
alter iprobe_buffer ac = 0
alterparam settle_dc = 1
reset
alter vprobe_ota ac = 1
ac dec 40 10m 100meg
let x1 = v(out)
alter vprobe_ota ac = 0
alter iprobe_ota ac = 1
ac dec 40 10m 100meg
let x1 = ac5.x1
let i2 = -i(vprobe_ota)
wrdata loop_ota_settle.txt x1 i2

* buffer loop while settle is high and the filter capacitor hangs on vmid
alter iprobe_ota ac = 0
alter vprobe_buffer ac = 1
ac dec 40 10m 100meg
let x1 = v(buffer_inn)
alter vprobe_buffer ac = 0
alter iprobe_buffer ac = 1
ac dec 40 10m 100meg
let x1 = ac7.x1
let i2 = -i(vprobe_buffer)
wrdata loop_buffer_settle.txt x1 i2
.endc
.end
