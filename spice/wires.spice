* estimated wire and well loads of the channel, dropped net by net as blocks are drawn
.subckt wires vss in x n out mid1 mid2 gate0 gate1 gate2 vmid vfilt well0 well1 well2

* in from the pin to the array
cin in vss 20f

* x runs from the array top plates to the pair gates on met4
cx x vss 25f
* x to out where c2 and the chain meet; kept small, it adds to c2
cbridge x out 2f
cout out vss 30f

* routes between the cells: chain, replica and filter nets
cn n vss 4f
cmid1 mid1 vss 5f
cmid2 mid2 vss 5f
cgate0 gate0 vss 10f
cgate1 gate1 vss 8f
cgate2 gate2 vss 8f
cvmid vmid vss 20f
cvfilt vfilt vss 15f

* n-well junctions to the substrate on the picoamp devices' wells. The kit
* has no n-well to substrate diode, so its p+ to n-well diode stands in: it
* gives about 160 fF for a chain pair's well at 0.5 V, against 30 fF from
* Magic's 0.12 fF/um2, and so errs on the heavy side.
* The wells of the chain pairs, the replica and the reference filter are
* drawn, and their extraction takes the place of the estimate.
.ends wires
