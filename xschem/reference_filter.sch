v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MF[7:0] L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p1 sig_type=std_logic lab=vmid,filter[6:0]}
C {lab_pin.sym} 20 -120 0 1 {name=p2 sig_type=std_logic lab=filter[6:0],vfilt}
C {lab_pin.sym} -20 -150 0 0 {name=p3 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -150 0 1 {name=p4 sig_type=std_logic lab=well}
T {eight in series, about 25 gohm at tt} 100 -170 0 0 0.2 0.2 {}
T {gate0 bias and a well on the replica's shifter copy of vmid give replica density} 100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CF[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p5 sig_type=std_logic lab=vfilt}
C {lab_pin.sym} 0 30 0 1 {name=p6 sig_type=std_logic lab=vss}
T {20 pf, r c squared near 1e-11} 100 -10 0 0 0.2 0.2 {}
T {vfilt ~0.50 V, 2 mV below vmid at ff_hot} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MSHORT L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p7 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 180 0 1 {name=p8 sig_type=std_logic lab=vfilt}
C {lab_pin.sym} -20 150 0 0 {name=p9 sig_type=std_logic lab=settle}
C {lab_pin.sym} 20 150 0 1 {name=p10 sig_type=std_logic lab=vss}
T {settle short, small junction on vfilt; long, so its resistance isolates the filter capacitor from the buffer; it opens before the x to out switch, so its charge moves x and out together} 100 140 0 0 0.2 0.2 {}
C {iopin.sym} -240 -60 0 0 {name=p11 lab=vmid}
C {iopin.sym} -240 -30 0 0 {name=p12 lab=vfilt}
C {ipin.sym} -240 0 0 0 {name=p13 lab=gate}
C {ipin.sym} -240 30 0 0 {name=p14 lab=settle}
C {iopin.sym} -240 60 0 0 {name=p15 lab=vss}
C {ipin.sym} -240 90 0 0 {name=p16 lab=well}
