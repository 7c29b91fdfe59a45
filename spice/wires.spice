* estimated wire loads of the channel, dropped net by net as blocks are drawn
.subckt wires vss in x n out mid1 mid2 gate0 gate1 gate2 vmid vfilt

* c1 array bottom plate, about 130 um x 130 um of met3 over field
cin_plate in vss 0.45p
cin in vss 20f

* x runs from the array top plates to the pair gates on met4
cx x vss 25f
* x to out where c2 and the chain meet; kept small, it adds to c2
cbridge x out 2f
cout out vss 30f

* chain and replica nets
cn n vss 4f
cmid1 mid1 vss 5f
cmid2 mid2 vss 5f
cgate0 gate0 vss 10f
cgate1 gate1 vss 8f
cgate2 gate2 vss 8f
cvmid vmid vss 20f
cvfilt vfilt vss 15f
.ends wires
