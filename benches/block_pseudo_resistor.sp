pseudo_resistor pair resistance, half balance and midpoint capacitance
.param vcommon=0.5 vwell_offset=0.09 i_replica=37.2p vsd_replica=0.2

* replica copy of one unit, its gate servoed so that the forced current drops vsd_replica
vreplica_source replica_source 0 {vcommon}
vreplica_well replica_well 0 {vcommon + vwell_offset}
xreplica_top replica_source gate replica_inner replica_well sky130_fd_pr__pfet_01v8_lvt
+ L=11.25 W=2.25 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nrd={0.29 / 2.25} nrs={0.29 / 2.25} sa=0 sb=0 sd=0 mult=1 m=1
xreplica_bottom replica_inner gate replica_drain replica_well sky130_fd_pr__pfet_01v8_lvt
+ L=11.25 W=2.25 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nrd={0.29 / 2.25} nrs={0.29 / 2.25} sa=0 sb=0 sd=0 mult=1 m=1
ireplica replica_drain 0 {i_replica}
* parameters stand bare in the b-source, because ngspice pastes a braced
* expression there without its parentheses
bgate gate 0 v = vcommon + 1e3 * (v(replica_drain) - (vcommon - vsd_replica))
.nodeset v(replica_drain)={vcommon - vsd_replica} v(replica_inner)={vcommon - vsd_replica / 2}

* pair under test, mid left to the pair and its capacitor
xpair a b gate mid well 0 pseudo_resistor
va a 0 {vcommon}
vb b 0 {vcommon}
vwell well 0 {vcommon + vwell_offset}

* second copy with mid on a source, for its capacitance
xload a_load b_load gate mid_load well 0 pseudo_resistor
va_load a_load 0 {vcommon}
vb_load b_load 0 {vcommon}
vmid_load mid_load 0 dc {vcommon} ac 1

.control
set num_threads=1

* 2 mV across the pair, both polarities, so that junction leakage cancels
alter va dc=0.501
alter vb dc=0.499
op
let current = -i(va)
let upper = v(a) - v(mid)
let lower = v(mid) - v(b)
set current_forward = $&current
set upper_forward = $&upper
set lower_forward = $&lower
alter va dc=0.499
alter vb dc=0.501
op
let current = -i(va)
let upper = v(a) - v(mid)
let lower = v(mid) - v(b)

let r_pair_ohm = 0.004 / ($current_forward - current)
let r_half_ratio = ($upper_forward - upper) / ($lower_forward - lower)
echo "r_pair_ohm = $&r_pair_ohm"
echo "r_half_ratio = $&r_half_ratio"

alter va dc=0.5
alter vb dc=0.5
ac lin 1 100k 100k
let mid_cap_ff = imag(-i(vmid_load)) / (2 * pi * 100e3) * 1e15
echo "mid_cap_ff = $&mid_cap_ff"
.endc
.end
