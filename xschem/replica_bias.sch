v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias input and trim} -120 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MIN[79:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=p2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -600 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -600 0 1 {name=p4 sig_type=std_logic lab=vdd}
T {diode, 80 units of 0.5 na} 100 -620 0 0 0.2 0.2 {}
T {~1.07 V} 100 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MT3[5:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=p6 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 -450 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -450 0 1 {name=p8 sig_type=std_logic lab=vdd}
T {fixed part 0.6, six units} 100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=p10 sig_type=std_logic lab=trim_drain0}
C {lab_pin.sym} -20 -300 0 0 {name=p11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -300 0 1 {name=p12 sig_type=std_logic lab=vdd}
T {trim bit 0, one unit} 100 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MT1[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=p14 sig_type=std_logic lab=trim_drain1}
C {lab_pin.sym} -20 -150 0 0 {name=p15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -150 0 1 {name=p16 sig_type=std_logic lab=vdd}
T {trim bit 1, two units} 100 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT2[3:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=p18 sig_type=std_logic lab=trim_drain2}
C {lab_pin.sym} -20 0 0 0 {name=p19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=p20 sig_type=std_logic lab=vdd}
T {trim bit 2, four units} 100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MW[2:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p21 sig_type=std_logic lab=trim_drain2,trim_drain1,trim_drain0}
C {lab_pin.sym} 20 180 0 1 {name=p22 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 150 0 0 {name=p23 sig_type=std_logic lab=trim[2:0]}
C {lab_pin.sym} 20 150 0 1 {name=p24 sig_type=std_logic lab=vss}
T {trim switches, nanoamp side only} 100 140 0 0 0.2 0.2 {}
T {divider and replica} 480 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MSUM[19:0] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=p25 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 -570 0 1 {name=p26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -600 0 0 {name=p27 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 -600 0 1 {name=p28 sig_type=std_logic lab=vss}
T {20 parallel units, count sets i_f0} 700 -620 0 0 0.2 0.2 {}
T {~0.33 V} 700 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MSINK[7:0] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=p29 sig_type=std_logic lab=drain,sink[6:0]}
C {lab_pin.sym} 620 -420 0 1 {name=p30 sig_type=std_logic lab=sink[6:0],vss}
C {lab_pin.sym} 580 -450 0 0 {name=p31 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 -450 0 1 {name=p32 sig_type=std_logic lab=vss}
T {eight units in series sink i_f} 700 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MREP[1:0] L=11.25 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=p33 sig_type=std_logic lab=vmid,replica_mid}
C {lab_pin.sym} 620 -270 0 1 {name=p34 sig_type=std_logic lab=replica_mid,drain}
C {lab_pin.sym} 580 -300 0 0 {name=p35 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 620 -300 0 1 {name=p36 sig_type=std_logic lab=well0}
T {replica: one chain unit, same orientation, well on its shifter copy like the pairs} 700 -310 0 0 0.2 0.2 {}
T {drain ~0.32 V, vsd 5 to 9 ut} 700 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CR model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=p37 sig_type=std_logic lab=drain}
C {lab_pin.sym} 600 -120 0 1 {name=p38 sig_type=std_logic lab=vss}
T {dominant pole: crossover below the band keeps the loop noise off the gates} 700 -160 0 0 0.2 0.2 {}
T {loop amplifier} 1080 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MTAIL L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=p39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -570 0 1 {name=p40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -600 0 0 {name=p41 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -600 0 1 {name=p42 sig_type=std_logic lab=vdd}
T {tail, about 2.5 na} 1300 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -450 0 0 {name=MSENSE L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=p43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -420 0 1 {name=p44 sig_type=std_logic lab=control}
C {lab_pin.sym} 1180 -450 0 0 {name=p45 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1220 -450 0 1 {name=p46 sig_type=std_logic lab=tail}
T {narrow side senses the replica drain} 1300 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MREF L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=p47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -270 0 1 {name=p48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=p49 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1220 -300 0 1 {name=p50 sig_type=std_logic lab=tail}
T {80:1 width holds vsd near 7 ut} 1300 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MCTL L=16 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=p51 sig_type=std_logic lab=control}
C {lab_pin.sym} 1220 -120 0 1 {name=p52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -150 0 0 {name=p53 sig_type=std_logic lab=control}
C {lab_pin.sym} 1220 -150 0 1 {name=p54 sig_type=std_logic lab=vss}
T {diode, 3:4 to the shifter taps} 1300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MFLOOR L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=p91 sig_type=std_logic lab=control}
C {lab_pin.sym} 1180 0 0 0 {name=p92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 0 0 1 {name=p93 sig_type=std_logic lab=vdd}
T {floor current, about half the control current} 1300 -10 0 0 0.2 0.2 {}
T {keeps the shifter diodes biased when the loop amplifier swings low} 1080 60 0 0 0.2 0.2 {}
T {~0.39 V} 1300 -130 0 0 0.2 0.2 {}
T {level shifters, index 0 is the replica copy} 1680 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MSRC[2:0] L=4 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=p55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -570 0 1 {name=p56 sig_type=std_logic lab=up[2:0]}
C {lab_pin.sym} 1780 -600 0 0 {name=p57 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 -600 0 1 {name=p58 sig_type=std_logic lab=vdd}
T {shifter supply, about 9 na} 1900 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -450 0 0 {name=MUP[2:0] L=8 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 1 {name=p59 sig_type=std_logic lab=up[2:0]}
C {lab_pin.sym} 1820 -420 0 1 {name=p60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -450 0 0 {name=p61 sig_type=std_logic lab=mid2,mid1,vmid}
C {lab_pin.sym} 1820 -450 0 1 {name=p62 sig_type=std_logic lab=up[2:0]}
T {follower up, high density, input is a gate} 1900 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MDOWN[2:0] L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=p63 sig_type=std_logic lab=up[2:0]}
C {lab_pin.sym} 1820 -270 0 1 {name=p64 sig_type=std_logic lab=well2,well1,well0}
C {lab_pin.sym} 1780 -300 0 0 {name=p65 sig_type=std_logic lab=well2,well1,well0}
C {lab_pin.sym} 1820 -300 0 1 {name=p66 sig_type=std_logic lab=up[2:0]}
T {first diode down, low density; its drain is a low-impedance copy of the midpoint that carries the n-wells} 1900 -310 0 0 0.2 0.2 {}
T {well0 to well2 ~70 to 80 mV above vmid, mid1, mid2} 1900 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=MOUT[2:0] L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=p67 sig_type=std_logic lab=well2,well1,well0}
C {lab_pin.sym} 1820 -120 0 1 {name=p68 sig_type=std_logic lab=gate2,gate1,gate0}
C {lab_pin.sym} 1780 -150 0 0 {name=p69 sig_type=std_logic lab=gate2,gate1,gate0}
C {lab_pin.sym} 1820 -150 0 1 {name=p70 sig_type=std_logic lab=well2,well1,well0}
T {second diode down, leaves one vt} 1900 -160 0 0 0.2 0.2 {}
T {gate0 ~0.31 V, 0.16 to 0.49 V over corners} 1900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MTAP[2:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p71 sig_type=std_logic lab=gate2,gate1,gate0}
C {lab_pin.sym} 1820 30 0 1 {name=p72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=p73 sig_type=std_logic lab=control}
C {lab_pin.sym} 1820 0 0 1 {name=p74 sig_type=std_logic lab=vss}
T {diode current from the loop, matched} 1900 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p79 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p80 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p81 lab=ibias}
C {ipin.sym} -400 -510 0 0 {name=p82 lab=vmid}
C {ipin.sym} -400 -480 0 0 {name=p83 lab=trim[2:0]}
C {ipin.sym} -400 -420 0 0 {name=p85 lab=mid1}
C {ipin.sym} -400 -390 0 0 {name=p86 lab=mid2}
C {opin.sym} -400 -360 0 0 {name=p87 lab=gate0}
C {opin.sym} -400 -330 0 0 {name=p88 lab=gate1}
C {opin.sym} -400 -300 0 0 {name=p89 lab=gate2}
C {ipin.sym} -400 -270 0 0 {name=p101 lab=replica_gate}
C {opin.sym} -400 -240 0 0 {name=p102 lab=well0}
C {opin.sym} -400 -210 0 0 {name=p103 lab=well1}
C {opin.sym} -400 -180 0 0 {name=p104 lab=well2}
