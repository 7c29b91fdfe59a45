v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias diode: one tail unit} -360 -646 0 1 0.2 0.2 {}
T {tail: ten units, weak inversion} 110 -646 0 0 0.2 0.2 {}
T {pair: weak inversion, 1/f area} -240 -466 0 0 0.2 0.2 {}
T {pair: weak inversion, 1/f area} 240 -466 0 1 0.2 0.2 {}
T {sets mirror vds near 0.13 V} -240 -236 0 0 0.2 0.2 {}
T {sets mirror vds near 0.13 V} 240 -236 0 1 0.2 0.2 {}
T {cascode: weak inversion, low vdsat} -240 -106 0 0 0.2 0.2 {}
T {mirror: degenerated, long for 1/f} -240 34 0 0 0.2 0.2 {}
T {degeneration: 0.13 V, cuts noise} -240 164 0 0 0.2 0.2 {}
T {cascode: weak inversion, low vdsat} 240 -106 0 1 0.2 0.2 {}
T {mirror: degenerated, long for 1/f} 240 34 0 1 0.2 0.2 {}
T {degeneration: 0.13 V, cuts noise} 240 164 0 1 0.2 0.2 {}
T {cascode: weak inversion, low vdsat} -810 -106 0 1 0.2 0.2 {}
T {mirror: degenerated, long for 1/f} -810 34 0 1 0.2 0.2 {}
T {degeneration: 0.13 V, cuts noise} -810 164 0 1 0.2 0.2 {}
T {cascode: weak inversion, low vdsat} 810 -106 0 0 0.2 0.2 {}
T {mirror: degenerated, long for 1/f} 810 34 0 0 0.2 0.2 {}
T {degeneration: 0.13 V, cuts noise} 810 164 0 0 0.2 0.2 {}
T {degeneration: 0.2 V, cuts noise} 590 -706 0 1 0.2 0.2 {}
T {lvt mirror: fits at ss_cold} 590 -606 0 1 0.2 0.2 {}
T {cascode: wide, low vsg} 590 -506 0 1 0.2 0.2 {}
T {sets mirror vsd near 0.23 V} 590 -406 0 1 0.2 0.2 {}
T {degeneration: 0.2 V, cuts noise} 1160 -706 0 0 0.2 0.2 {}
T {lvt mirror: fits at ss_cold} 1160 -606 0 0 0.2 0.2 {}
T {cascode: wide, low vsg} 1160 -506 0 0 0.2 0.2 {}
T {tail ~1.30 V (1.37 V at ss_cold)} 20 -560 0 0 0.2 0.2 {}
T {d1, d2 ~0.92 V} -110 -300 0 0 0.2 0.2 {}
T {e3 to e6 ~0.13 V} -110 110 0 0 0.2 0.2 {}
T {g7 ~0.97 V, c7 ~0.82 V} 590 -380 0 1 0.2 0.2 {}
T {out ~0.50 V, swing 0.40 to 0.60 V} 1370 -350 0 1 0.2 0.2 {}
T {0.5 uA in, 5 uA tail, 2.5 uA in each output branch} -1000 -840 0 0 0.3 0.3 {}
N -250 -780 -250 -670 {}
N -270 -640 -250 -640 {}
N -270 -780 -270 -640 {}
N 0 -780 0 -670 {}
N 0 -640 20 -640 {}
N 20 -780 20 -640 {}
N -210 -640 -40 -640 {}
N -250 -610 -250 -580 {}
N -250 -580 -190 -580 {}
N -190 -640 -190 -580 {}
N -1000 -580 -250 -580 {}
N 0 -610 0 -530 {}
N -350 -530 350 -530 {}
N -350 -530 -350 -490 {}
N 350 -530 350 -490 {}
N -350 -460 -330 -460 {}
N -330 -530 -330 -460 {}
N 330 -460 350 -460 {}
N 330 -530 330 -460 {}
N -1000 -460 -390 -460 {}
N 390 -460 450 -460 {}
N -350 -430 -350 -260 {}
N -350 -200 -350 -130 {}
N -350 -70 -350 10 {}
N -350 70 -350 140 {}
N -350 200 -350 260 {}
N 350 -430 350 -260 {}
N 350 -200 350 -130 {}
N 350 -70 350 10 {}
N 350 70 350 140 {}
N 350 200 350 260 {}
N -700 -70 -700 10 {}
N -700 70 -700 140 {}
N -700 200 -700 260 {}
N 700 -70 700 10 {}
N 700 70 700 140 {}
N 700 200 700 260 {}
N -660 -100 -390 -100 {}
N -660 40 -390 40 {}
N -490 -290 -350 -290 {}
N -490 -290 -490 -100 {}
N -450 -170 -350 -170 {}
N -450 -170 -450 40 {}
N 390 -100 660 -100 {}
N 390 40 660 40 {}
N 350 -290 490 -290 {}
N 490 -290 490 -100 {}
N 350 -170 450 -170 {}
N 450 -170 450 40 {}
N 700 -780 700 -730 {}
N 700 -670 700 -630 {}
N 700 -570 700 -530 {}
N 700 -470 700 -430 {}
N 700 -370 700 -130 {}
N 1050 -780 1050 -730 {}
N 1050 -670 1050 -630 {}
N 1050 -570 1050 -530 {}
N 740 -600 1010 -600 {}
N 740 -500 1010 -500 {}
N 700 -450 800 -450 {}
N 800 -600 800 -450 {}
N 700 -350 840 -350 {}
N 840 -500 840 -350 {}
N -700 -320 -700 -130 {}
N -700 -320 1400 -320 {}
N 1050 -470 1050 -320 {}
N -1000 -780 1070 -780 {}
N -1000 260 720 260 {}
N -350 -100 -330 -100 {}
N -330 -100 -330 260 {}
N -350 40 -330 40 {}
N 330 -100 350 -100 {}
N 330 -100 330 260 {}
N 330 40 350 40 {}
N -720 -100 -700 -100 {}
N -720 -100 -720 260 {}
N -720 40 -700 40 {}
N 700 -100 720 -100 {}
N 720 -100 720 260 {}
N 700 40 720 40 {}
N 680 -500 700 -500 {}
N 680 -780 680 -500 {}
N 680 -600 700 -600 {}
N 1050 -500 1070 -500 {}
N 1070 -780 1070 -500 {}
N 1050 -600 1070 -600 {}
C {iopin.sym} -1000 -780 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -1000 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} 450 -460 0 1 {name=p4 lab=inn}
C {opin.sym} 1400 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -1000 -580 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} -230 -640 0 1 {name=MB L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -640 0 0 {name=MT[9:0] L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -370 -460 0 0 {name=M1 L=1 W=1000 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 370 -460 0 1 {name=M2 L=1 W=1000 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} -60 -530 0 0 {name=l1 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po.sym} -350 -230 0 0 {name=R3C W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -370 -100 0 0 {name=M3C L=3 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -370 40 0 0 {name=M3 L=10 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -350 170 0 1 {name=R3 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -230 0 1 {name=R4C W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 370 -100 0 1 {name=M4C L=3 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 370 40 0 1 {name=M4 L=10 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 350 170 0 0 {name=R4 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -680 -100 0 1 {name=M5C L=3 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -680 40 0 1 {name=M5 L=10 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -700 170 0 0 {name=R5 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M6C L=3 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 40 0 0 {name=M6 L=10 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 170 0 1 {name=R6 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -700 0 1 {name=R7 W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -600 0 1 {name=M7 L=4 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -500 0 1 {name=M7C L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 -400 0 0 {name=R7C W=0.35 L=63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1050 -700 0 0 {name=R8 W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 -600 0 0 {name=M8 L=4 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 -500 0 0 {name=M8C L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -370 -230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -700 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 -700 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} -410 -290 0 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_wire.sym} 430 -290 0 0 {name=l8 sig_type=std_logic lab=d2}
C {lab_wire.sym} -390 -170 0 0 {name=l9 sig_type=std_logic lab=g1}
C {lab_wire.sym} 410 -170 0 0 {name=l10 sig_type=std_logic lab=g2}
C {lab_wire.sym} -350 -70 3 0 {name=l11 sig_type=std_logic lab=s3}
C {lab_wire.sym} 350 -70 3 0 {name=l12 sig_type=std_logic lab=s4}
C {lab_wire.sym} -700 -70 3 0 {name=l13 sig_type=std_logic lab=s5}
C {lab_wire.sym} 700 -70 3 0 {name=l14 sig_type=std_logic lab=s6}
C {lab_wire.sym} -350 85 3 0 {name=l15 sig_type=std_logic lab=e3}
C {lab_wire.sym} 350 85 3 0 {name=l16 sig_type=std_logic lab=e4}
C {lab_wire.sym} -700 85 3 0 {name=l17 sig_type=std_logic lab=e5}
C {lab_wire.sym} 700 85 3 0 {name=l18 sig_type=std_logic lab=e6}
C {lab_wire.sym} 700 -650 3 0 {name=l19 sig_type=std_logic lab=e7}
C {lab_wire.sym} 1050 -650 3 0 {name=l20 sig_type=std_logic lab=e8}
C {lab_wire.sym} 700 -550 3 0 {name=l21 sig_type=std_logic lab=s7}
C {lab_wire.sym} 1050 -550 3 0 {name=l22 sig_type=std_logic lab=s8}
C {lab_wire.sym} 760 -450 0 0 {name=l23 sig_type=std_logic lab=g7}
C {lab_wire.sym} 780 -350 0 0 {name=l24 sig_type=std_logic lab=c7}
