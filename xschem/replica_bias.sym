v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ibias dir=inout}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vmid dir=in}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim[2:0] dir=in}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 7.5 -97.5 12.5 {name=mid1 dir=in}
L 7 -100 10 -80 10 {}
B 5 -102.5 37.5 -97.5 42.5 {name=mid2 dir=in}
L 7 -100 40 -80 40 {}
B 5 97.5 -52.5 102.5 -47.5 {name=gate0 dir=out}
L 7 80 -50 100 -50 {}
B 5 97.5 -22.5 102.5 -17.5 {name=gate1 dir=out}
L 7 80 -20 100 -20 {}
B 5 97.5 7.5 102.5 12.5 {name=gate2 dir=out}
L 7 80 10 100 10 {}
B 5 -102.5 67.5 -97.5 72.5 {name=replica_gate dir=in}
L 7 -100 70 -80 70 {}
B 5 97.5 37.5 102.5 42.5 {name=well0 dir=out}
L 7 80 40 100 40 {}
B 5 97.5 67.5 102.5 72.5 {name=well1 dir=out}
L 7 80 70 100 70 {}
B 5 97.5 87.5 102.5 92.5 {name=well2 dir=out}
L 7 80 90 100 90 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
