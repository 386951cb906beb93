v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/core/gen_mirror.py. Edit the script, not this file.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDDS}
C {devices/iopin.sym} -400 30 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=FEED}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=IBP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=M_ON}
C {devices/ipin.sym} -400 150 0 0 {name=p5 lab=M_ON_B}
C {devices/ipin.sym} -400 180 0 0 {name=p6 lab=ANOD}
C {devices/ipin.sym} -400 210 0 0 {name=p7 lab=ANOD_B}
C {devices/ipin.sym} -400 240 0 0 {name=p8 lab=M_CAL}
C {devices/ipin.sym} -400 270 0 0 {name=p9 lab=M_CAL_B}
C {devices/ipin.sym} -400 300 0 0 {name=p10 lab=T0}
C {devices/ipin.sym} -400 330 0 0 {name=p11 lab=T0_B}
C {devices/ipin.sym} -400 360 0 0 {name=p12 lab=T1}
C {devices/ipin.sym} -400 390 0 0 {name=p13 lab=T1_B}
C {devices/ipin.sym} -400 420 0 0 {name=p14 lab=T2}
C {devices/ipin.sym} -400 450 0 0 {name=p15 lab=T2_B}
C {devices/ipin.sym} -400 480 0 0 {name=p16 lab=T3}
C {devices/ipin.sym} -400 510 0 0 {name=p17 lab=T3_B}
C {devices/ipin.sym} -400 540 0 0 {name=p18 lab=T4}
C {devices/ipin.sym} -400 570 0 0 {name=p19 lab=T4_B}
C {devices/ipin.sym} -400 600 0 0 {name=p20 lab=T5}
C {devices/ipin.sym} -400 630 0 0 {name=p21 lab=T5_B}
C {devices/ipin.sym} -400 660 0 0 {name=p22 lab=HALF}
C {devices/ipin.sym} -400 690 0 0 {name=p23 lab=HALF_B}
C {devices/iopin.sym} -400 720 0 0 {name=p24 lab=ELEC}
C {devices/iopin.sym} -400 750 0 0 {name=p25 lab=CALN}
T {DIODE} 0 20 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MD[99:0] W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=DIODE_D}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=VDDS}
T {100 units of 1 %, 1760 um2} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 140 0 0 {name=MDC W=200.0 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 400 140 0 0 {name=l6 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 440 110 0 1 {name=l7 sig_type=std_logic lab=DIODE_D}
C {devices/lab_pin.sym} 440 140 0 1 {name=l8 sig_type=std_logic lab=VDDS}
T {240 uA in moderate inversion} 460 180 0 0 0.2 0.2 {}
T {BASE OUTPUT} 0 360 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MB[91:0] W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l9 sig_type=std_logic lab=BASE_D}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 20 450 0 1 {name=l11 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l12 sig_type=std_logic lab=VDDS}
T {92 units, 1619 um2} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 480 0 0 {name=MBC W=184.0 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 480 0 0 {name=l14 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 440 450 0 1 {name=l15 sig_type=std_logic lab=BASE_D}
C {devices/lab_pin.sym} 440 480 0 1 {name=l16 sig_type=std_logic lab=VDDS}
T {same density as MDC} 460 520 0 0 0.2 0.2 {}
T {TRIM LEGS} 0 700 0 0 0.5 0.5 {}
T {T2 to T5 are whole units. T1, T0 and HALF are stacks of 2, 4 and 8 units, because a narrow device does not scale with W in this process.} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MT5[7:0] W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l17 sig_type=std_logic lab=T5_D}
C {devices/lab_pin.sym} -20 880 0 0 {name=l18 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 20 850 0 1 {name=l19 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l20 sig_type=std_logic lab=VDDS}
T {8 units, 8 %} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 880 0 0 {name=MT5C W=16.0 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 910 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 880 0 0 {name=l22 sig_type=std_logic lab=CG_T5}
C {devices/lab_pin.sym} 440 850 0 1 {name=l23 sig_type=std_logic lab=T5_D}
C {devices/lab_pin.sym} 440 880 0 1 {name=l24 sig_type=std_logic lab=VDDS}
T {leg cascode, switched gate} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 880 0 0 {name=MT5_ON W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 910 0 1 {name=l25 sig_type=std_logic lab=CG_T5}
C {devices/lab_pin.sym} 820 880 0 0 {name=l26 sig_type=std_logic lab=T5_B}
C {devices/lab_pin.sym} 860 850 0 1 {name=l27 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 860 880 0 1 {name=l28 sig_type=std_logic lab=VDDS}
T {passes VCP to a static gate} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 880 0 0 {name=MT5_OFF W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l29 sig_type=std_logic lab=CG_T5}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l30 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l31 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l32 sig_type=std_logic lab=VDDS}
T {parks the leg cascode at VDDS} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=MT4[3:0] W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l33 sig_type=std_logic lab=T4_D}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l34 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l35 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l36 sig_type=std_logic lab=VDDS}
T {4 units, 4 %} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 880 0 0 {name=MT4C W=8.0 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l38 sig_type=std_logic lab=CG_T4}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l39 sig_type=std_logic lab=T4_D}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l40 sig_type=std_logic lab=VDDS}
T {leg cascode, switched gate} 2140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1140 0 0 {name=MT4_ON W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l41 sig_type=std_logic lab=CG_T4}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l42 sig_type=std_logic lab=T4_B}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l43 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l44 sig_type=std_logic lab=VDDS}
T {passes VCP to a static gate} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1140 0 0 {name=MT4_OFF W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l45 sig_type=std_logic lab=CG_T4}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l46 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l47 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 440 1140 0 1 {name=l48 sig_type=std_logic lab=VDDS}
T {parks the leg cascode at VDDS} 460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1140 0 0 {name=MT3[1:0] W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l49 sig_type=std_logic lab=T3_D}
C {devices/lab_pin.sym} 820 1140 0 0 {name=l50 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 860 1110 0 1 {name=l51 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 860 1140 0 1 {name=l52 sig_type=std_logic lab=VDDS}
T {2 units, 2 %} 880 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1140 0 0 {name=MT3C W=4.0 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1240 1140 0 0 {name=l54 sig_type=std_logic lab=CG_T3}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l55 sig_type=std_logic lab=T3_D}
C {devices/lab_pin.sym} 1280 1140 0 1 {name=l56 sig_type=std_logic lab=VDDS}
T {leg cascode, switched gate} 1300 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1140 0 0 {name=MT3_ON W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l57 sig_type=std_logic lab=CG_T3}
C {devices/lab_pin.sym} 1660 1140 0 0 {name=l58 sig_type=std_logic lab=T3_B}
C {devices/lab_pin.sym} 1700 1110 0 1 {name=l59 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1700 1140 0 1 {name=l60 sig_type=std_logic lab=VDDS}
T {passes VCP to a static gate} 1720 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1140 0 0 {name=MT3_OFF W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l61 sig_type=std_logic lab=CG_T3}
C {devices/lab_pin.sym} 2080 1140 0 0 {name=l62 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l63 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 2120 1140 0 1 {name=l64 sig_type=std_logic lab=VDDS}
T {parks the leg cascode at VDDS} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MT2 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l65 sig_type=std_logic lab=T2_D}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l66 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l67 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l68 sig_type=std_logic lab=VDDS}
T {1 unit, 1 %} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1400 0 0 {name=MT2C W=2.0 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l70 sig_type=std_logic lab=CG_T2}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l71 sig_type=std_logic lab=T2_D}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l72 sig_type=std_logic lab=VDDS}
T {leg cascode, switched gate} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1400 0 0 {name=MT2_ON W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l73 sig_type=std_logic lab=CG_T2}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l74 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l75 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l76 sig_type=std_logic lab=VDDS}
T {passes VCP to a static gate} 880 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1400 0 0 {name=MT2_OFF W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l77 sig_type=std_logic lab=CG_T2}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l78 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l79 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l80 sig_type=std_logic lab=VDDS}
T {parks the leg cascode at VDDS} 1300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1400 0 0 {name=MT1_0 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1430 0 1 {name=l81 sig_type=std_logic lab=T1_S1}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l82 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l83 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1700 1400 0 1 {name=l84 sig_type=std_logic lab=VDDS}
T {stack of 2 units, 0.5 %} 1720 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MT1_1 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l85 sig_type=std_logic lab=T1_D}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l86 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l87 sig_type=std_logic lab=T1_S1}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l88 sig_type=std_logic lab=VDDS}
T {stack unit} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1660 0 0 {name=MT1C W=1.0 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l90 sig_type=std_logic lab=CG_T1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l91 sig_type=std_logic lab=T1_D}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l92 sig_type=std_logic lab=VDDS}
T {leg cascode, switched gate} 40 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1660 0 0 {name=MT1_ON W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1690 0 1 {name=l93 sig_type=std_logic lab=CG_T1}
C {devices/lab_pin.sym} 400 1660 0 0 {name=l94 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l95 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 440 1660 0 1 {name=l96 sig_type=std_logic lab=VDDS}
T {passes VCP to a static gate} 460 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1660 0 0 {name=MT1_OFF W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 1690 0 1 {name=l97 sig_type=std_logic lab=CG_T1}
C {devices/lab_pin.sym} 820 1660 0 0 {name=l98 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l99 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 860 1660 0 1 {name=l100 sig_type=std_logic lab=VDDS}
T {parks the leg cascode at VDDS} 880 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1660 0 0 {name=MT0_0 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1690 0 1 {name=l101 sig_type=std_logic lab=T0_S1}
C {devices/lab_pin.sym} 1240 1660 0 0 {name=l102 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l103 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1280 1660 0 1 {name=l104 sig_type=std_logic lab=VDDS}
T {stack of 4 units, 0.25 %} 1300 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1660 0 0 {name=MT0_1 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1690 0 1 {name=l105 sig_type=std_logic lab=T0_S2}
C {devices/lab_pin.sym} 1660 1660 0 0 {name=l106 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l107 sig_type=std_logic lab=T0_S1}
C {devices/lab_pin.sym} 1700 1660 0 1 {name=l108 sig_type=std_logic lab=VDDS}
T {stack unit} 1720 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1660 0 0 {name=MT0_2 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l109 sig_type=std_logic lab=T0_S3}
C {devices/lab_pin.sym} 2080 1660 0 0 {name=l110 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l111 sig_type=std_logic lab=T0_S2}
C {devices/lab_pin.sym} 2120 1660 0 1 {name=l112 sig_type=std_logic lab=VDDS}
T {stack unit} 2140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MT0_3 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l113 sig_type=std_logic lab=T0_D}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l114 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l115 sig_type=std_logic lab=T0_S3}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l116 sig_type=std_logic lab=VDDS}
T {stack unit} 40 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1920 0 0 {name=MT0C W=0.5 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l118 sig_type=std_logic lab=CG_T0}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l119 sig_type=std_logic lab=T0_D}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l120 sig_type=std_logic lab=VDDS}
T {leg cascode, switched gate} 460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1920 0 0 {name=MT0_ON W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l121 sig_type=std_logic lab=CG_T0}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l122 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l123 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l124 sig_type=std_logic lab=VDDS}
T {passes VCP to a static gate} 880 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1920 0 0 {name=MT0_OFF W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l125 sig_type=std_logic lab=CG_T0}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l126 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l127 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l128 sig_type=std_logic lab=VDDS}
T {parks the leg cascode at VDDS} 1300 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1920 0 0 {name=MHALF_0 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l129 sig_type=std_logic lab=HALF_S1}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l130 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l131 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l132 sig_type=std_logic lab=VDDS}
T {stack of 8 units, 0.125 %} 1720 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1920 0 0 {name=MHALF_1 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l133 sig_type=std_logic lab=HALF_S2}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l134 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l135 sig_type=std_logic lab=HALF_S1}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l136 sig_type=std_logic lab=VDDS}
T {stack unit} 2140 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2180 0 0 {name=MHALF_2 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l137 sig_type=std_logic lab=HALF_S3}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l138 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l139 sig_type=std_logic lab=HALF_S2}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l140 sig_type=std_logic lab=VDDS}
T {stack unit} 40 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2180 0 0 {name=MHALF_3 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l141 sig_type=std_logic lab=HALF_S4}
C {devices/lab_pin.sym} 400 2180 0 0 {name=l142 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l143 sig_type=std_logic lab=HALF_S3}
C {devices/lab_pin.sym} 440 2180 0 1 {name=l144 sig_type=std_logic lab=VDDS}
T {stack unit} 460 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2180 0 0 {name=MHALF_4 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l145 sig_type=std_logic lab=HALF_S5}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l146 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l147 sig_type=std_logic lab=HALF_S4}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l148 sig_type=std_logic lab=VDDS}
T {stack unit} 880 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2180 0 0 {name=MHALF_5 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l149 sig_type=std_logic lab=HALF_S6}
C {devices/lab_pin.sym} 1240 2180 0 0 {name=l150 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1280 2150 0 1 {name=l151 sig_type=std_logic lab=HALF_S5}
C {devices/lab_pin.sym} 1280 2180 0 1 {name=l152 sig_type=std_logic lab=VDDS}
T {stack unit} 1300 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2180 0 0 {name=MHALF_6 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2210 0 1 {name=l153 sig_type=std_logic lab=HALF_S7}
C {devices/lab_pin.sym} 1660 2180 0 0 {name=l154 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1700 2150 0 1 {name=l155 sig_type=std_logic lab=HALF_S6}
C {devices/lab_pin.sym} 1700 2180 0 1 {name=l156 sig_type=std_logic lab=VDDS}
T {stack unit} 1720 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2180 0 0 {name=MHALF_7 W=4.4 L=4 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l157 sig_type=std_logic lab=HALF_D}
C {devices/lab_pin.sym} 2080 2180 0 0 {name=l158 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2120 2150 0 1 {name=l159 sig_type=std_logic lab=HALF_S7}
C {devices/lab_pin.sym} 2120 2180 0 1 {name=l160 sig_type=std_logic lab=VDDS}
T {stack unit} 2140 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2440 0 0 {name=MHALFC W=0.5 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l161 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l162 sig_type=std_logic lab=CG_HALF}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l163 sig_type=std_logic lab=HALF_D}
C {devices/lab_pin.sym} 20 2440 0 1 {name=l164 sig_type=std_logic lab=VDDS}
T {leg cascode, switched gate} 40 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 2440 0 0 {name=MHALF_ON W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2470 0 1 {name=l165 sig_type=std_logic lab=CG_HALF}
C {devices/lab_pin.sym} 400 2440 0 0 {name=l166 sig_type=std_logic lab=HALF_B}
C {devices/lab_pin.sym} 440 2410 0 1 {name=l167 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 440 2440 0 1 {name=l168 sig_type=std_logic lab=VDDS}
T {passes VCP to a static gate} 460 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2440 0 0 {name=MHALF_OFF W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 2470 0 1 {name=l169 sig_type=std_logic lab=CG_HALF}
C {devices/lab_pin.sym} 820 2440 0 0 {name=l170 sig_type=std_logic lab=HALF}
C {devices/lab_pin.sym} 860 2410 0 1 {name=l171 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 860 2440 0 1 {name=l172 sig_type=std_logic lab=VDDS}
T {parks the leg cascode at VDDS} 880 2480 0 0 0.2 0.2 {}
T {CASCODE BIAS} 0 2660 0 0 0.5 0.5 {}
T {The IBP node is VCP. MV1 in triode stands for the mirror drop and MV2 is a cascode replica at the 240 uA density, so the mirror keeps about 0.45 V at full scale.} 0 2740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2840 0 0 {name=MV1 W=0.42 L=5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l173 sig_type=std_logic lab=VCP_MID}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l174 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l175 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l176 sig_type=std_logic lab=VDDS}
T {triode, sets the mirror drop near 0.45 V} 40 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 2840 0 0 {name=MV2 W=0.84 L=1 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2870 0 1 {name=l177 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 400 2840 0 0 {name=l178 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 440 2810 0 1 {name=l179 sig_type=std_logic lab=VCP_MID}
C {devices/lab_pin.sym} 440 2840 0 1 {name=l180 sig_type=std_logic lab=VDDS}
T {MDC density at 240 uA} 460 2880 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 3060 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3180 0 0 {name=MOFF_VCP W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 3210 0 1 {name=l181 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} -20 3180 0 0 {name=l182 sig_type=std_logic lab=M_ON}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l183 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 20 3180 0 1 {name=l184 sig_type=std_logic lab=VDDS}
T {carries IBP while off} 40 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 3180 0 0 {name=MOFF_GATE W=2 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 3210 0 1 {name=l185 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 400 3180 0 0 {name=l186 sig_type=std_logic lab=M_ON}
C {devices/lab_pin.sym} 440 3150 0 1 {name=l187 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 440 3180 0 1 {name=l188 sig_type=std_logic lab=VDDS}
T {parks the mirror gates at VDDS} 460 3220 0 0 0.2 0.2 {}
T {OUTPUT SWITCHES} 0 3400 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3520 0 0 {name=MANOD W=60 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l189 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l190 sig_type=std_logic lab=ANOD_B}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l191 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l192 sig_type=std_logic lab=VDDS}
T {240 uA, under 20 mV drop} 40 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 3520 0 0 {name=MCAL W=60 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 3550 0 1 {name=l193 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 400 3520 0 0 {name=l194 sig_type=std_logic lab=M_CAL_B}
C {devices/lab_pin.sym} 440 3490 0 1 {name=l195 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 440 3520 0 1 {name=l196 sig_type=std_logic lab=VDDS}
T {matches MANOD} 460 3560 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 3740 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 3860 0 0 {name=CW_FEED m=1 value=0.3p}
C {devices/lab_pin.sym} 0 3830 0 0 {name=l197 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 0 3890 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {gate line over 220 units} 40 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 3860 0 0 {name=CW_OUT m=1 value=0.2p}
C {devices/lab_pin.sym} 420 3830 0 0 {name=l199 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 3890 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {cascode drain line} 460 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 3860 0 0 {name=CW_VCP m=1 value=0.1p}
C {devices/lab_pin.sym} 840 3830 0 0 {name=l201 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 840 3890 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {cascode gate line} 880 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 3860 0 0 {name=CW_ELEC m=1 value=50f}
C {devices/lab_pin.sym} 1260 3830 0 0 {name=l203 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 1260 3890 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {pin wire} 1300 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 3860 0 0 {name=CW_CALN m=1 value=50f}
C {devices/lab_pin.sym} 1680 3830 0 0 {name=l205 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1680 3890 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {pin wire} 1720 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 3860 0 0 {name=CW_M_ON m=1 value=30f}
C {devices/lab_pin.sym} 2100 3830 0 0 {name=l207 sig_type=std_logic lab=M_ON}
C {devices/lab_pin.sym} 2100 3890 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 2140 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4120 0 0 {name=CW_M_ON_B m=1 value=30f}
C {devices/lab_pin.sym} 0 4090 0 0 {name=l209 sig_type=std_logic lab=M_ON_B}
C {devices/lab_pin.sym} 0 4150 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 40 4160 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 4120 0 0 {name=CW_ANOD m=1 value=30f}
C {devices/lab_pin.sym} 420 4090 0 0 {name=l211 sig_type=std_logic lab=ANOD}
C {devices/lab_pin.sym} 420 4150 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 460 4160 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 4120 0 0 {name=CW_ANOD_B m=1 value=30f}
C {devices/lab_pin.sym} 840 4090 0 0 {name=l213 sig_type=std_logic lab=ANOD_B}
C {devices/lab_pin.sym} 840 4150 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 880 4160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 4120 0 0 {name=CW_M_CAL m=1 value=30f}
C {devices/lab_pin.sym} 1260 4090 0 0 {name=l215 sig_type=std_logic lab=M_CAL}
C {devices/lab_pin.sym} 1260 4150 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 1300 4160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 4120 0 0 {name=CW_M_CAL_B m=1 value=30f}
C {devices/lab_pin.sym} 1680 4090 0 0 {name=l217 sig_type=std_logic lab=M_CAL_B}
C {devices/lab_pin.sym} 1680 4150 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 1720 4160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4120 0 0 {name=CW_T0 m=1 value=30f}
C {devices/lab_pin.sym} 2100 4090 0 0 {name=l219 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2100 4150 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 2140 4160 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4380 0 0 {name=CW_T0_B m=1 value=30f}
C {devices/lab_pin.sym} 0 4350 0 0 {name=l221 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 0 4410 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 40 4420 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 4380 0 0 {name=CW_T1 m=1 value=30f}
C {devices/lab_pin.sym} 420 4350 0 0 {name=l223 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 420 4410 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 460 4420 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 4380 0 0 {name=CW_T1_B m=1 value=30f}
C {devices/lab_pin.sym} 840 4350 0 0 {name=l225 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 840 4410 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 880 4420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 4380 0 0 {name=CW_T2 m=1 value=30f}
C {devices/lab_pin.sym} 1260 4350 0 0 {name=l227 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1260 4410 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 1300 4420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 4380 0 0 {name=CW_T2_B m=1 value=30f}
C {devices/lab_pin.sym} 1680 4350 0 0 {name=l229 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 1680 4410 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 1720 4420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4380 0 0 {name=CW_T3 m=1 value=30f}
C {devices/lab_pin.sym} 2100 4350 0 0 {name=l231 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2100 4410 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 2140 4420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4640 0 0 {name=CW_T3_B m=1 value=30f}
C {devices/lab_pin.sym} 0 4610 0 0 {name=l233 sig_type=std_logic lab=T3_B}
C {devices/lab_pin.sym} 0 4670 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 40 4680 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 4640 0 0 {name=CW_T4 m=1 value=30f}
C {devices/lab_pin.sym} 420 4610 0 0 {name=l235 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 420 4670 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 460 4680 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 4640 0 0 {name=CW_T4_B m=1 value=30f}
C {devices/lab_pin.sym} 840 4610 0 0 {name=l237 sig_type=std_logic lab=T4_B}
C {devices/lab_pin.sym} 840 4670 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 880 4680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 4640 0 0 {name=CW_T5 m=1 value=30f}
C {devices/lab_pin.sym} 1260 4610 0 0 {name=l239 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1260 4670 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 1300 4680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 4640 0 0 {name=CW_T5_B m=1 value=30f}
C {devices/lab_pin.sym} 1680 4610 0 0 {name=l241 sig_type=std_logic lab=T5_B}
C {devices/lab_pin.sym} 1680 4670 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 1720 4680 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4640 0 0 {name=CW_HALF m=1 value=30f}
C {devices/lab_pin.sym} 2100 4610 0 0 {name=l243 sig_type=std_logic lab=HALF}
C {devices/lab_pin.sym} 2100 4670 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 2140 4680 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4900 0 0 {name=CW_HALF_B m=1 value=30f}
C {devices/lab_pin.sym} 0 4870 0 0 {name=l245 sig_type=std_logic lab=HALF_B}
C {devices/lab_pin.sym} 0 4930 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {control wire from its level shifter} 40 4940 0 0 0.2 0.2 {}
