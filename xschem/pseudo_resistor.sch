v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MA[1:0] L=11.25 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p1 sig_type=std_logic lab=mid,inner_a}
C {lab_pin.sym} 20 -70 0 1 {name=p2 sig_type=std_logic lab=inner_a,a}
C {lab_pin.sym} -20 -100 0 0 {name=p3 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -100 0 1 {name=p4 sig_type=std_logic lab=mid}
T {unit: two in series, w/l 0.1, 50 um2} 80 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MB[1:0] L=11.25 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 sig_type=std_logic lab=mid,inner_b}
C {lab_pin.sym} 20 130 0 1 {name=p6 sig_type=std_logic lab=inner_b,b}
C {lab_pin.sym} -20 100 0 0 {name=p7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 100 0 1 {name=p8 sig_type=std_logic lab=mid}
T {same unit as the replica in replica_bias} 80 80 0 0 0.2 0.2 {}
T {~0.50 V, n-well of all four devices} 80 0 0 0 0.2 0.2 {}
C {iopin.sym} -240 -60 0 0 {name=p9 lab=a}
C {iopin.sym} -240 -30 0 0 {name=p10 lab=b}
C {ipin.sym} -240 0 0 0 {name=p11 lab=gate}
C {iopin.sym} -240 30 0 0 {name=p12 lab=mid}
