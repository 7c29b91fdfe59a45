saitrak model parameters from block runs
* benches/model.tcl fills in the braced paths; the blocks share one bias tree
* fed as in the channel, so the replica and the ota get the channel's ibias
.include {header}
.include {netlist}
.include {wires}

.param trim_b2=1 trim_b1=0 trim_b0=0
vsupply vdd 0 {vdd}

* bias tree, buffer and mid-rail reference as in the channel
iref_source iref 0 0.5u
rref_shunt iref 0 1g
xbias vdd 0 iref ibias_ota ibias_buffer ibias_replica bias_tree
vref_source vref_drive 0 0.5
rref vref_drive vref 1k
xbuffer vdd 0 vref vmid vmid ibias_buffer midrail_buffer

* chain with its replica bias and the reference filter on gate0 and well0
vtrim2 trim2 0 {trim_b2*vdd}
vtrim1 trim1 0 {trim_b1*vdd}
vtrim0 trim0 0 {trim_b0*vdd}
xreplica vdd 0 ibias_replica vmid trim2 trim1 trim0 mid1 mid2 gate0 gate1 gate2 gate0 well0 well1 well2 replica_bias
xfilter vmid vfilt gate0 0 0 well0 reference_filter
xchain1 chain_x n gate1 mid1 well1 0 pseudo_resistor
xchain2 n chain_out gate2 mid2 well2 0 pseudo_resistor
xwires 0 0 chain_x n chain_out mid1 mid2 gate0 gate1 gate2 vmid vfilt well0 well1 well2 wires
vchain_x chain_x 0 dc 0.5 ac 1
vchain_out chain_out 0 dc 0.5 ac 0
hchain_sense chain_sense 0 vchain_out 1

* ota from the tree's ota branch with inn and out held at 0.5 V. Its inp sits
* on vfilt as in the channel, not on a source: the pair's gate capacitance
* moves vfilt against the filter's capacitor and takes about 8 % off gm.
xota vdd 0 vfilt ota_inn ota_out ibias_ota ota
vota_inn ota_inn 0 dc 0.5 ac 1
vota_out ota_out 0 dc 0.5 ac 0

* a second ota on its own tree with every port on a source gives the output
* noise current; with inp on vfilt the tail's noise would reach inp alone,
* whereas in the channel both inputs sit on about 20 pF
iref_noise_source iref_noise 0 0.5u
rref_noise_shunt iref_noise 0 1g
xbias_noise vdd 0 iref_noise ibias_ota_noise spare_buffer spare_replica bias_tree
vspare_buffer spare_buffer 0 {vdd-0.6}
vspare_replica spare_replica 0 {vdd-0.6}
xota_noise vdd 0 noise_inp noise_inn noise_out ibias_ota_noise ota
vnoise_inp noise_inp 0 dc 0.5
vnoise_inn noise_inn 0 dc 0.5 ac 1
vnoise_out noise_out 0 dc 0.5
hnoise_sense noise_sense 0 vnoise_out 1

* input network and settle switch, settle low
xnetwork network_in network_x network_out 0 input_network
vnetwork_in network_in 0 dc 0.5 ac 0
vnetwork_x network_x 0 dc 0.5 ac 1
vnetwork_out network_out 0 dc 0.5 ac 0
xswitch switch_x switch_out 0 vdd 0 switch_vmid settle_switch
vswitch_x switch_x 0 dc 0.5 ac 1
vswitch_out switch_out 0 dc 0.5 ac 0
vswitch_vmid switch_vmid 0 dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vchain_x 0.499 0.501 0.002
let r_chain_ohm = abs(0.002/(i(vchain_out)[1] - i(vchain_out)[0]))
echo "r_chain_ohm = $&r_chain_ohm"

op
let vmid_v = v(vmid)
echo "vmid_v = $&vmid_v"

* x-side ports driven: transfer and shunt admittances at 1 kHz
ac lin 1 1k 1k
let omega = 2*pi*1e3
let c1_f = imag(i(vnetwork_in))/omega
let c2_f = imag(i(vnetwork_out))/omega
let network_x_f = imag(-i(vnetwork_x) - i(vnetwork_in) - i(vnetwork_out))/omega
let chain_bridge_f = imag(i(vchain_out))/omega
let chain_x_f = imag(-i(vchain_x) - i(vchain_out))/omega
let switch_bridge_f = imag(i(vswitch_out))/omega
let switch_x_f = imag(-i(vswitch_x) - i(vswitch_out))/omega
let ota_in_f = imag(-i(vota_inn))/omega
let gm_s = abs(real(i(vota_out)))
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
echo "network_x_f = $&network_x_f"
echo "chain_bridge_f = $&chain_bridge_f"
echo "chain_x_f = $&chain_x_f"
echo "switch_bridge_f = $&switch_bridge_f"
echo "switch_x_f = $&switch_x_f"
echo "ota_in_f = $&ota_in_f"
echo "gm_s = $&gm_s"

* out-side ports driven
alter vchain_x acmag=0
alter vchain_out acmag=1
alter vota_inn acmag=0
alter vota_out acmag=1
alter vnetwork_x acmag=0
alter vnetwork_out acmag=1
alter vswitch_x acmag=0
alter vswitch_out acmag=1
ac lin 1 1k 1k
let omega = 2*pi*1e3
let network_out_f = imag(-i(vnetwork_out) - i(vnetwork_x))/omega
let chain_out_f = imag(-i(vchain_out) - i(vchain_x))/omega
let switch_out_f = imag(-i(vswitch_out) - i(vswitch_x))/omega
let ota_out_f = imag(-i(vota_out))/omega
let gout_s = real(-i(vota_out))
let ota_bridge_f = imag(i(vota_inn))/omega
echo "network_out_f = $&network_out_f"
echo "chain_out_f = $&chain_out_f"
echo "switch_out_f = $&switch_out_f"
echo "ota_out_f = $&ota_out_f"
echo "gout_s = $&gout_s"
echo "ota_bridge_f = $&ota_bridge_f"

* noise currents: the ota's into its held output, the chain's into its out end
alter vchain_out acmag=0
alter vchain_x acmag=1
noise v(noise_sense) vnoise_inn dec 10 1 100k
setplot previous
wrdata noise_ota.txt onoise_spectrum
noise v(chain_sense) vchain_x dec 10 1 100k
setplot previous
wrdata noise_chain.txt onoise_spectrum
{trim_sweep}
.endc
.end
