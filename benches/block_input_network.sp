input_network closed-loop ratio and capacitors
xdut in x out 0 input_network
vin in 0 dc 0.5 ac 1

* ideal amplifier holds x at 0.5 V; the resistor only sets the dc level of x
vground ground 0 dc 0.5
eamplifier drive 0 ground x 1e6
vammeter drive out dc 0
rfeedback out x 1e12

.control
set num_threads=1
ac lin 1 1k 1k
let omega = 2*pi*1e3
let ratio_db = db(v(out)/v(in))
let c1_pf = mag(i(vin)/(v(in) - v(x)))/omega*1e12
let c2_ff = mag(i(vammeter)/(v(out) - v(x)))/omega*1e15
echo "ratio_db = $&ratio_db"
echo "c1_pf = $&c1_pf"
echo "c2_ff = $&c2_ff"
.endc
.end
