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
C {lab_pin.sym} 20 -100 0 1 {name=p4 sig_type=std_logic lab=well}
T {unit: two in series, w/l 0.1, 50 um2} 80 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MB[1:0] L=11.25 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 sig_type=std_logic lab=mid,inner_b}
C {lab_pin.sym} 20 130 0 1 {name=p6 sig_type=std_logic lab=inner_b,b}
C {lab_pin.sym} -20 100 0 0 {name=p7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 100 0 1 {name=p8 sig_type=std_logic lab=well}
T {same unit as the replica in replica_bias} 80 80 0 0 0.2 0.2 {}
T {mid ~0.50 V; the n-well of all four devices sits on a shifter copy of mid a few UT above it (figures in Chain wells and settle)} 80 0 0 0 0.2 0.2 {}
C {iopin.sym} -240 -60 0 0 {name=p9 lab=a}
C {iopin.sym} -240 -30 0 0 {name=p10 lab=b}
C {ipin.sym} -240 0 0 0 {name=p11 lab=gate}
C {iopin.sym} -240 30 0 0 {name=p12 lab=mid}
C {ipin.sym} -240 60 0 0 {name=p13 lab=well}
C {iopin.sym} -240 90 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MDA L=11.25 W=2.25 nf=1 mult=1 ad=0 pd=0 as="'W * 0.58'" ps="'2 * (W + 0.58)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p20 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 550 0 1 {name=p21 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 520 0 0 {name=p22 sig_type=std_logic lab=well}
C {lab_pin.sym} 20 520 0 1 {name=p23 sig_type=std_logic lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 680 0 0 {name=MDB L=11.25 W=2.25 nf=1 mult=1 ad=0 pd=0 as="'W * 0.58'" ps="'2 * (W + 0.58)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=p30 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 710 0 1 {name=p31 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 680 0 0 {name=p32 sig_type=std_logic lab=well}
C {lab_pin.sym} 20 680 0 1 {name=p33 sig_type=std_logic lab=well}
T {dummy units at the row ends: both diffusions on the end stripe, so no current; gate on the well, since a gate on the stripe puts the whole gate capacitance, nonlinear, between stripe and well; as is the row's outer end diffusion, the shared one is counted with the active unit} 80 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CMA model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=p15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 280 0 1 {name=p16 sig_type=std_logic lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=CMB model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=p17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 380 0 1 {name=p18 sig_type=std_logic lab=b}
T {~27 fF from mid to each end (top plate on mid): holds the midpoint loop return ratio under 0.5, as a cap to vss did, but ties mid to the mean of its ends, not to vss, so the pair no longer rectifies a tone through its midpoint (failures note Midpoint capacitance)} 80 300 0 0 0.2 0.2 {}
