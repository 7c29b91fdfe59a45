v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias input and trim} -100 -760 0 0 0.3 0.3 {}
T {divider and replica} 1450 -760 0 0 0.3 0.3 {}
T {loop amplifier} 2150 -760 0 0 0.3 0.3 {}
T {level shifters, index 0 is the replica copy} 3100 -760 0 0 0.3 0.3 {}
T {diode, 80 units of 0.5 na} 15 -555 0 0 0.2 0.2 {}
T {~1.07 V} -210 -545 0 0 0.2 0.2 {}
T {fixed part 0.6, six units} 315 -555 0 0 0.2 0.2 {}
T {trim bit 0, one unit} 615 -555 0 0 0.2 0.2 {}
T {trim bit 1, two units} 915 -555 0 0 0.2 0.2 {}
T {trim bit 2, four units} 1215 -555 0 0 0.2 0.2 {}
T {trim switches, nanoamp side only} 1310 -406 0 0 0.2 0.2 {}
T {11 parallel 3/12 units, long for matching; count sets i_f0} 1420 -106 0 1 0.2 0.2 {}
T {~0.33 V} 1440 -280 0 1 0.2 0.2 {}
T {seven 3/12 units in series sink i_f, ~80 pA for both halves} 1880 -60 0 1 0.2 0.2 {}
T {replica: two halves of two chain units in parallel,
drawn as a chain pair's row; well on its shifter copy like the pairs} 2010 -570 0 0 0.2 0.2 {}
T {drain ~0.30 V, vsd 5 to 9 ut} 1920 -290 0 0 0.2 0.2 {}
T {dominant pole: crossover below the band
keeps the loop noise off the gates} 2065 20 0 1 0.2 0.2 {}
T {tail, about 4 na} 2415 -555 0 0 0.2 0.2 {}
T {narrow side senses the replica drain} 2180 -432 0 1 0.2 0.2 {}
T {80:1 width holds vsd near 7 ut} 2620 -432 0 0 0.2 0.2 {}
T {diode, 3:4 to the shifter taps} 2360 -106 0 0 0.2 0.2 {}
T {~0.39 V} 2450 -180 0 0 0.2 0.2 {}
T {floor current, about half the control current;
keeps the shifter diodes biased when
the loop amplifier swings low} 2865 -555 0 0 0.2 0.2 {}
T {shifter supply, about 36 na: four times the first area and current} 3215 -555 0 0 0.2 0.2 {}
T {follower up, 4x the first area at the same density (~29 na); input is a gate} 3500 -405 0 0 0.2 0.2 {}
T {first diode down, low density; its drain
is a low-impedance copy of the midpoint
that carries the n-wells} 3120 -446 0 1 0.2 0.2 {}
T {well0 to well2 a few ut above vmid, mid1, mid2
(figures in Chain wells and settle)} 3120 -380 0 1 0.2 0.2 {}
T {second diode down, leaves one vt} 3120 -232 0 1 0.2 0.2 {}
T {gate0 ~0.28 V at tt, 0.13 to 0.46 V over corners} 3120 -210 0 1 0.2 0.2 {}
T {diode current from
the loop, matched} 3300 -32 0 0 0.2 0.2 {}
N 0 -700 0 -630 {}
N 0 -600 20 -600 {}
N 20 -700 20 -600 {}
N -40 -650 -40 -600 {}
N 300 -700 300 -630 {}
N 300 -600 320 -600 {}
N 320 -700 320 -600 {}
N 260 -650 260 -600 {}
N 600 -700 600 -630 {}
N 600 -600 620 -600 {}
N 620 -700 620 -600 {}
N 560 -650 560 -600 {}
N 900 -700 900 -630 {}
N 900 -600 920 -600 {}
N 920 -700 920 -600 {}
N 860 -650 860 -600 {}
N 1200 -700 1200 -630 {}
N 1200 -600 1220 -600 {}
N 1220 -700 1220 -600 {}
N 1160 -650 1160 -600 {}
N 0 -570 0 -520 {}
N -80 -520 0 -520 {}
N -80 -650 -80 -520 {}
N -250 -520 -80 -520 {}
N 300 -570 300 -250 {}
N 600 -570 600 -430 {}
N 600 -370 600 -250 {}
N 600 -400 620 -400 {}
N 620 -400 620 200 {}
N 900 -570 900 -430 {}
N 900 -370 900 -250 {}
N 900 -400 920 -400 {}
N 920 -400 920 200 {}
N 1200 -570 1200 -430 {}
N 1200 -370 1200 -250 {}
N 1200 -400 1220 -400 {}
N 1220 -400 1220 200 {}
N 300 -250 1840 -250 {}
N 1840 -250 1840 -100 {}
N 1550 -250 1550 -130 {}
N 1490 -100 1510 -100 {}
N 1490 -200 1490 -100 {}
N 1490 -200 1550 -200 {}
N 1550 -70 1550 200 {}
N 1550 -100 1570 -100 {}
N 1570 -100 1570 200 {}
N 1840 -100 1860 -100 {}
N 1900 -160 1900 -130 {}
N 1900 -70 1900 -40 {}
N 1900 -100 2000 -100 {}
N 1900 -600 1900 -570 {}
N 1900 -510 1900 -410 {}
N 1840 -540 1860 -540 {}
N 1840 -540 1840 -380 {}
N 1840 -380 1860 -380 {}
N 1740 -460 1840 -460 {}
N 1900 -540 1920 -540 {}
N 1920 -540 1920 -380 {}
N 1900 -380 1920 -380 {}
N 1900 -350 1900 -300 {}
N 1900 -300 2080 -300 {}
N 2080 -400 2080 -130 {}
N 2080 -70 2080 200 {}
N 2400 -700 2400 -630 {}
N 2400 -600 2420 -600 {}
N 2420 -700 2420 -600 {}
N 2360 -650 2360 -600 {}
N 2850 -700 2850 -630 {}
N 2850 -600 2870 -600 {}
N 2870 -700 2870 -600 {}
N 2810 -650 2810 -600 {}
N 2400 -570 2400 -480 {}
N 2250 -480 2550 -480 {}
N 2250 -480 2250 -430 {}
N 2550 -480 2550 -430 {}
N 2250 -400 2270 -400 {}
N 2270 -480 2270 -400 {}
N 2530 -400 2550 -400 {}
N 2530 -480 2530 -400 {}
N 2080 -400 2210 -400 {}
N 2590 -400 2650 -400 {}
N 2550 -370 2550 200 {}
N 2250 -370 2250 -130 {}
N 2190 -100 2210 -100 {}
N 2190 -200 2190 -100 {}
N 2190 -200 2250 -200 {}
N 2250 -70 2250 200 {}
N 2250 -100 2270 -100 {}
N 2270 -100 2270 200 {}
N 3200 -700 3200 -630 {}
N 3200 -600 3220 -600 {}
N 3220 -700 3220 -600 {}
N 3160 -650 3160 -600 {}
N 3200 -570 3200 -450 {}
N 3200 -510 3450 -510 {}
N 3450 -510 3450 -450 {}
N 3200 -420 3220 -420 {}
N 3220 -510 3220 -420 {}
N 3430 -420 3450 -420 {}
N 3430 -510 3430 -420 {}
N 3450 -390 3450 200 {}
N 3140 -420 3160 -420 {}
N 3140 -420 3140 -370 {}
N 3140 -370 3200 -370 {}
N 3200 -390 3200 -250 {}
N 3200 -220 3220 -220 {}
N 3220 -270 3220 -220 {}
N 3200 -270 3220 -270 {}
N 3140 -220 3160 -220 {}
N 3140 -220 3140 -170 {}
N 3140 -170 3200 -170 {}
N 3200 -190 3200 -50 {}
N 3200 10 3200 200 {}
N 3200 -20 3220 -20 {}
N 3220 -20 3220 200 {}
N 2250 -160 3100 -160 {}
N 3100 -160 3100 -20 {}
N 3100 -20 3160 -20 {}
N 2850 -570 2850 -160 {}
N -250 -700 3220 -700 {}
N -250 200 3450 200 {}
N -80 -650 3160 -650 {}
C {iopin.sym} -250 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -250 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -250 -520 0 1 {name=p3 lab=ibias}
C {ipin.sym} 2650 -400 0 1 {name=p4 lab=vmid}
C {ipin.sym} -250 -460 0 0 {name=p5 lab=trim[2:0]}
C {ipin.sym} 3850 -500 0 0 {name=p6 lab=mid1}
C {ipin.sym} 3850 -460 0 0 {name=p7 lab=mid2}
C {opin.sym} 3850 -420 0 0 {name=p8 lab=gate0}
C {opin.sym} 3850 -380 0 0 {name=p9 lab=gate1}
C {opin.sym} 3850 -340 0 0 {name=p10 lab=gate2}
C {ipin.sym} 1740 -460 0 0 {name=p11 lab=replica_gate}
C {opin.sym} 3850 -300 0 0 {name=p12 lab=well0}
C {opin.sym} 3850 -260 0 0 {name=p13 lab=well1}
C {opin.sym} 3850 -220 0 0 {name=p14 lab=well2}
C {sky130_fd_pr/pfet_01v8.sym} -20 -600 0 0 {name=MIN[79:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -600 0 0 {name=MT3[5:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -600 0 0 {name=MT0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=MT1[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -600 0 0 {name=MT2[3:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -400 0 0 {name=MW[0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -400 0 0 {name=l1 sig_type=std_logic lab=trim[0]}
C {lab_wire.sym} 600 -550 3 0 {name=l2 sig_type=std_logic lab=trim_drain0}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=MW[1] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -400 0 0 {name=l3 sig_type=std_logic lab=trim[1]}
C {lab_wire.sym} 900 -550 3 0 {name=l4 sig_type=std_logic lab=trim_drain1}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -400 0 0 {name=MW[2] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -400 0 0 {name=l5 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 1200 -550 3 0 {name=l6 sig_type=std_logic lab=trim_drain2}
C {sky130_fd_pr/nfet_01v8.sym} 1530 -100 0 0 {name=MSUM[10:0] L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1430 -250 0 0 {name=l7 sig_type=std_logic lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=MSINK[6:0] L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -160 0 1 {name=l8 sig_type=std_logic lab=drain,sink[5:0]}
C {lab_pin.sym} 1900 -40 0 1 {name=l9 sig_type=std_logic lab=sink[5:0],vss}
C {lab_pin.sym} 2000 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -540 0 0 {name=MREPS[1:0] L=11.25 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -380 0 0 {name=MREPD[1:0] L=11.25 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -600 0 1 {name=l11 sig_type=std_logic lab=vmid}
C {lab_wire.sym} 1900 -500 3 0 {name=l12 sig_type=std_logic lab=replica_mid[1:0]}
C {lab_pin.sym} 1920 -460 0 1 {name=l13 sig_type=std_logic lab=well0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -100 0 0 {name=CR model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_wire.sym} 2040 -300 0 0 {name=l14 sig_type=std_logic lab=drain}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -600 0 0 {name=MTAIL L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -600 0 0 {name=MFLOOR L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2230 -400 0 0 {name=MSENSE L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2570 -400 0 1 {name=MREF L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2460 -480 0 0 {name=l15 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2230 -100 0 0 {name=MCTL L=16 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -600 0 0 {name=MSRC[2:0] L=4 W=240 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -420 0 0 {name=MDOWN[2:0] L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3470 -420 0 1 {name=MUP[2:0] L=8 W=9.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -220 0 0 {name=MOUT[2:0] L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -20 0 0 {name=MTAP[2:0] L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3320 -510 0 0 {name=l16 sig_type=std_logic lab=up[2:0]}
C {lab_pin.sym} 3490 -420 0 1 {name=l17 sig_type=std_logic lab=mid2,mid1,vmid}
C {lab_wire.sym} 3200 -385 3 0 {name=l18 sig_type=std_logic lab=well2,well1,well0}
C {lab_wire.sym} 3200 -185 3 0 {name=l19 sig_type=std_logic lab=gate2,gate1,gate0}
C {lab_wire.sym} 2370 -160 0 0 {name=l20 sig_type=std_logic lab=control}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -760 0 0 {name=MDUM[1:0] L=11.25 W=2.25 nf=1 mult=1 ad=0 pd=0 as="'W * 0.58'" ps="'2 * (W + 0.58)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -790 0 1 {name=l40 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1900 -730 0 1 {name=l41 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1860 -760 0 0 {name=l42 sig_type=std_logic lab=well0}
C {lab_pin.sym} 1900 -760 0 1 {name=l43 sig_type=std_logic lab=well0}
T {replica row end dummies: both diffusions on drain, gate on well0, as in the chain row} 1960 -780 0 0 0.2 0.2 {}
