v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vmid dir=inout}
L 7 -80 -20 -60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vfilt dir=inout}
L 7 60 -20 80 -20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=gate dir=in}
L 7 -80 20 -60 20 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=settle dir=in}
L 7 -20 -60 -20 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
B 5 17.5 -62.5 22.5 -57.5 {name=well dir=in}
L 7 20 -60 20 -40 {}
T {@symname} -50 -6 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
