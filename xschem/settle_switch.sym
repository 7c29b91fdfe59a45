v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=x dir=inout}
L 7 -60 -40 -40 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=out dir=inout}
L 7 40 -40 60 -40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=settle dir=in}
L 7 -60 40 -40 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -60 0 -80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
B 5 57.5 37.5 62.5 42.5 {name=vmid dir=inout}
L 7 40 40 60 40 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
