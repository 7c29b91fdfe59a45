v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 7 0 -70 0 -50 {}
T {vdd} 3 -48 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 7 0 70 0 50 {}
T {vss} 3 36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=iref dir=inout}
L 7 -80 -30 -60 -30 {}
T {iref} -55 -36 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ota dir=inout}
L 7 80 -30 60 -30 {}
T {ota} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=buffer dir=inout}
L 7 80 -10 60 -10 {}
T {buffer} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=replica dir=inout}
L 7 80 10 60 10 {}
T {replica} 55 4 0 1 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
