v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle high closes x to out, so the ota holds both at vfilt plus its own offset and c2 is empty} -240 -460 0 0 0.3 0.3 {}
T {the switch opens about 4 to 8 us after settle falls, once the filter short is off and its charge has settled} -240 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MD[7:0] L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p1 lab=vdd,pull[6:0]}
C {lab_pin.sym} 20 -270 0 1 {name=p2 lab=pull[6:0],late}
C {lab_pin.sym} -20 -300 0 0 {name=p3 lab=settle}
C {lab_pin.sym} 20 -300 0 1 {name=p4 lab=vdd}
T {weak pull-up, eight in series: about 0.2 uA at tt} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p5 lab=late}
C {lab_pin.sym} 20 -120 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -20 -150 0 0 {name=p7 lab=settle}
C {lab_pin.sym} 20 -150 0 1 {name=p8 lab=vss}
T {fast pull-down: the switch closes within a few ns of settle rising} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p9 lab=late}
C {lab_pin.sym} 0 30 0 1 {name=p10 lab=vss}
T {0.8 pF sets the release delay with the weak pull-up} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MHP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=p12 lab=hold}
C {lab_pin.sym} 380 -300 0 0 {name=p13 lab=late}
C {lab_pin.sym} 420 -300 0 1 {name=p14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=p15 lab=hold}
C {lab_pin.sym} 420 -120 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 380 -150 0 0 {name=p17 lab=late}
C {lab_pin.sym} 420 -150 0 1 {name=p18 lab=vss}
T {inverter, no static current} 460 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p19 lab=x}
C {lab_pin.sym} 420 30 0 1 {name=p20 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=p21 lab=hold}
C {lab_pin.sym} 420 0 0 1 {name=p22 lab=vss}
T {x to out: minimum size, least charge into x; 3 to 11 kohm on} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MRL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=p28 lab=out}
C {lab_pin.sym} 820 -270 0 1 {name=p29 lab=load}
C {lab_pin.sym} 780 -300 0 0 {name=p30 lab=hold}
C {lab_pin.sym} 820 -300 0 1 {name=p31 lab=vss}
T {adds a load to out while the ota runs at unity feedback} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MCL[23:0] L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=p32 lab=vdd}
C {lab_pin.sym} 820 -120 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 780 -150 0 0 {name=p34 lab=load}
C {lab_pin.sym} 820 -150 0 1 {name=p35 lab=vdd}
T {gate capacitors, 13 to 18 pF: with c1 on out the unity loop crosses near 160 kHz, below the ota mirror poles} 860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MHL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p36 lab=tie}
C {lab_pin.sym} 820 30 0 1 {name=p37 lab=load}
C {lab_pin.sym} 780 0 0 0 {name=p38 lab=late}
C {lab_pin.sym} 820 0 0 1 {name=p39 lab=vss}
T {holds load at vmid between pulses, so closing mrl leaves out at its operating point} 860 -20 0 0 0.2 0.2 {}
T {minimum size, least channel charge: late opens it within ns of settle rising, before mrl closes, and closes it on its slow ramp after mrl opens} 860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MHR L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=p40 lab=vmid}
C {lab_pin.sym} 820 180 0 1 {name=p41 lab=tie}
C {lab_pin.sym} 780 150 0 0 {name=p42 lab=vdd}
C {lab_pin.sym} 820 150 0 1 {name=p43 lab=vss}
T {always on, 180 to 510 kohm: keeps the 15 pF load off the buffer near its crossover and mhl's charge off vmid} 860 140 0 0 0.2 0.2 {}
T {no longer than 16 um: the ss models gave no operating point at L = 20 and no model bin at L = 24} 860 160 0 0 0.2 0.2 {}
C {iopin.sym} -240 -380 0 0 {name=p23 lab=x}
C {iopin.sym} -240 -350 0 0 {name=p24 lab=out}
C {ipin.sym} -240 -320 0 0 {name=p25 lab=settle}
C {iopin.sym} -240 -290 0 0 {name=p26 lab=vdd}
C {iopin.sym} -240 -260 0 0 {name=p27 lab=vss}
C {iopin.sym} -240 -230 0 0 {name=p44 lab=vmid}
