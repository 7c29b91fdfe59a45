v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c1: 100 units, gain set by unit ratio} 60 -140 0 0 0.2 0.2 {}
T {top plate on x, bottom plate on the driven side} 60 -120 0 0 0.2 0.2 {}
T {c2: one unit, 10 um x 10 um, 206 fF} 60 40 0 0 0.2 0.2 {}
T {x ~0.50 V} -140 -20 0 0 0.2 0.2 {}
T {vss: the substrate under the array, which the bottom plates load} -200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=C1[99:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=p1 lab=x}
C {lab_pin.sym} 0 -90 0 1 {name=p2 lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=p3 lab=x}
C {lab_pin.sym} 0 90 0 1 {name=p4 lab=out}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=in}
C {iopin.sym} -200 -170 0 0 {name=p6 lab=x}
C {iopin.sym} -200 -140 0 0 {name=p7 lab=out}
C {iopin.sym} -200 -110 0 0 {name=p8 lab=vss}
