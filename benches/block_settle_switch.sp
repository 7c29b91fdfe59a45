settle_switch release delay, on resistance and load
xdut x out settle vdd 0 vmid settle_switch
vsupply vdd 0 {vdd}
vsettle settle_drive 0 dc {vdd} pulse({vdd} 0 5u 1u 1u 1 2)
rsettle settle_drive settle 1k
vx x 0 dc 0.501
vout out 0 dc 0.499 ac 1
vmid vmid 0 dc 0.5

* second copy with settle low, the reference for the load
xopen x_open out_open 0 vdd 0 vmid settle_switch
vx_open x_open 0 dc 0.501
vout_open out_open 0 dc 0.499 ac 1

.control
set num_threads=1
op
let r_on_ohm = 0.002/abs(i(vx))
echo "r_on_ohm = $&r_on_ohm"

ac lin 1 10k 10k
let c_load_pf = (imag(i(vout_open)) - imag(i(vout)))/(2*pi*1e4)*1e12
echo "c_load_pf = $&c_load_pf"

tran 20n 100u
let half = v(vdd)[0]/2
meas tran release_delay_s trig v(settle) val=$&half fall=1 targ v(xdut.hold) val=$&half fall=1
let release_delay_us = release_delay_s*1e6
echo "release_delay_us = $&release_delay_us"
.endc
.end
