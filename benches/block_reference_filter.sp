reference_filter resistance, capacitance and short
* gate and well as the replica sets them at tt: 0.28 V and 0.09 V above vmid
xdut vmid vfilt gate 0 0 well reference_filter
vmid vmid 0 dc 0.5
vgate gate 0 dc 0.28
vwell well 0 dc 0.59
vfilt vfilt 0 dc 0.5 ac 1

* second copy with settle high for the short
xshort vmid_short vfilt_short gate vdd 0 well reference_filter
vsupply vdd 0 {vdd}
vmid_short vmid_short 0 dc 0.499
vfilt_short vfilt_short 0 dc 0.501

.control
set num_threads=1
op
let r_short_ohm = 0.002/abs(i(vfilt_short))
echo "r_short_ohm = $&r_short_ohm"

dc vfilt 0.499 0.501 0.002
let r_filter_ohm = abs(0.002/(i(vfilt)[1] - i(vfilt)[0]))
echo "r_filter_ohm = $&r_filter_ohm"

ac lin 1 1k 1k
let c_filter_pf = abs(imag(i(vfilt)))/(2*pi*1e3)*1e12
echo "c_filter_pf = $&c_filter_pf"
.endc
.end
