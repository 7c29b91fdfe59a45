v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle high holds x on vfilt and out on vmid, so the ota loop is open during the pulse} -240 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=p1 lab=x}
C {lab_pin.sym} 20 -30 0 1 {name=p2 lab=vfilt}
C {lab_pin.sym} -20 -60 0 0 {name=p3 lab=settle}
C {lab_pin.sym} 20 -60 0 1 {name=p4 lab=vss}
T {x to vfilt: minimum junction on x, short for low resistance; off, its gate sits 0.5 V below x} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MO L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 lab=out}
C {lab_pin.sym} 20 130 0 1 {name=p6 lab=vmid}
C {lab_pin.sym} -20 100 0 0 {name=p7 lab=settle}
C {lab_pin.sym} 20 100 0 1 {name=p8 lab=vss}
T {out to vmid, not vfilt: off leakage lands on the buffer, not the + input} 60 80 0 0 0.2 0.2 {}
C {iopin.sym} -240 -140 0 0 {name=p9 lab=x}
C {iopin.sym} -240 -110 0 0 {name=p10 lab=out}
C {iopin.sym} -240 -80 0 0 {name=p11 lab=vfilt}
C {iopin.sym} -240 -50 0 0 {name=p12 lab=vmid}
C {ipin.sym} -240 -20 0 0 {name=p13 lab=settle}
C {iopin.sym} -240 10 0 0 {name=p14 lab=vss}
