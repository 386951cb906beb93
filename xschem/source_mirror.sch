v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=VDDS}
C {devices/iopin.sym} -700 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 -340 0 0 {name=p3 lab=FEED}
C {devices/ipin.sym} -700 -280 0 0 {name=p5 lab=M_ON}
C {devices/ipin.sym} -700 -250 0 0 {name=p6 lab=M_ON_B}
C {devices/ipin.sym} -700 -220 0 0 {name=p7 lab=ANOD}
C {devices/ipin.sym} -700 -190 0 0 {name=p8 lab=ANOD_B}
C {devices/ipin.sym} -700 -160 0 0 {name=p9 lab=M_CAL}
C {devices/ipin.sym} -700 -130 0 0 {name=p10 lab=M_CAL_B}
C {devices/ipin.sym} -700 -100 0 0 {name=p11 lab=T0}
C {devices/ipin.sym} -700 -70 0 0 {name=p12 lab=T0_B}
C {devices/ipin.sym} -700 -40 0 0 {name=p13 lab=T1}
C {devices/ipin.sym} -700 -10 0 0 {name=p14 lab=T1_B}
C {devices/ipin.sym} -700 20 0 0 {name=p15 lab=T2}
C {devices/ipin.sym} -700 50 0 0 {name=p16 lab=T2_B}
C {devices/ipin.sym} -700 80 0 0 {name=p17 lab=T3}
C {devices/ipin.sym} -700 110 0 0 {name=p18 lab=T3_B}
C {devices/ipin.sym} -700 140 0 0 {name=p19 lab=T4}
C {devices/ipin.sym} -700 170 0 0 {name=p20 lab=T4_B}
C {devices/ipin.sym} -700 200 0 0 {name=p21 lab=T5}
C {devices/ipin.sym} -700 230 0 0 {name=p22 lab=T5_B}
C {devices/ipin.sym} -700 260 0 0 {name=p23 lab=HALF}
C {devices/ipin.sym} -700 290 0 0 {name=p24 lab=HALF_B}
C {devices/ipin.sym} -700 320 0 0 {name=p28 lab=BIAS_ON}
C {devices/iopin.sym} 1200 330 1 0 {name=p25 lab=ELEC}
C {devices/iopin.sym} 1400 330 1 0 {name=p26 lab=CALN}
T {CASCODE BIAS} -440 -120 0 0 0.4 0.4 {}
T {IBP is VCP. MV1 in triode stands for the mirror drop and MV2 is a cascode
replica at the 240 uA density, so the mirror keeps about 0.45 V at full scale.} -440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 0 0 0 {name=MV1 W=0.42 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {triode, mirror drop near 0.45 V} -560 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l1 lab=VDDS}
N -380 0 -360 0 {lab=VDDS}
C {devices/lab_pin.sym} -360 0 0 1 {name=l2 lab=VDDS}
C {devices/lab_pin.sym} -420 0 0 0 {name=l3 lab=IBP}
N -380 30 -380 70 {lab=VCP_MID}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 100 0 0 {name=MV2 W=0.84 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MDC density at 240 uA} -560 110 0 0 0.2 0.2 {}
N -380 100 -360 100 {lab=VDDS}
C {devices/lab_pin.sym} -360 100 0 1 {name=l4 lab=VDDS}
N -420 100 -420 130 {lab=IBP}
N -420 130 -380 130 {lab=IBP}
N -380 130 -380 170 {lab=IBP}
C {devices/iopin.sym} -380 170 1 0 {name=p4 lab=IBP}
T {KEEP-ALIVE} -240 -120 0 0 0.4 0.4 {}
T {VCP stays biased and a few uA keep the mirror conducting while it is off, so at a
pulse opening no unit sees more than its working Vsg and Vsd, and the idle output can
be steered into DUMP without pulling the unit drains down through the cascodes.
The keep-alive runs only while the bias is up. With the bias down VCP and the diode
cascode hold nothing, so FEED is parked at VDDS (MPARK) and the core parks its drains.} -240 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 200 0 0 {name=l12 lab=FEED}
N -180 200 -180 230 {lab=FEED}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 260 0 0 {name=MKEEP1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -220 260 0 0 {name=l11 lab=M_ON_B}
N -180 260 -160 260 {lab=VSS}
C {devices/lab_pin.sym} -160 260 0 1 {name=l9 lab=VSS}
N -180 290 -180 310 {lab=KEEP1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 340 0 0 {name=MKEEP2 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -220 340 0 0 {name=l13 lab=M_ON_B}
N -180 340 -160 340 {lab=VSS}
C {devices/lab_pin.sym} -160 340 0 1 {name=l14 lab=VSS}
N -180 370 -180 390 {lab=KEEP2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 420 0 0 {name=MKEEP3 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -220 420 0 0 {name=l15 lab=BIAS_ON}
N -180 420 -160 420 {lab=VSS}
C {devices/lab_pin.sym} -160 420 0 1 {name=l16 lab=VSS}
N -180 450 -180 480 {lab=VSS}
C {devices/lab_pin.sym} -180 480 0 0 {name=l17 lab=VSS}
T {three L 20 in series: 1 to 5 uA over
corners with the gates at VDDS} -140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -60 260 0 0 {name=MPARK W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {about 150 uA on: FEED reaches VDDS
well inside a microsecond} 0 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 260 0 0 {name=l18 lab=BIAS_ON}
N -40 260 -20 260 {lab=VDDS}
C {devices/lab_pin.sym} -20 260 0 1 {name=l19 lab=VDDS}
N -40 230 -40 210 {lab=VDDS}
C {devices/lab_pin.sym} -40 210 0 1 {name=l10 lab=VDDS}
N -40 290 -40 310 {lab=FEED}
C {devices/lab_pin.sym} -40 310 0 0 {name=l101 lab=FEED}
T {TRIM-LEG CASCODE SWITCHES} 0 -480 0 0 0.4 0.4 {}
T {An on leg gets VCP on its cascode gate, an off leg is parked at VDDS.} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MT5_ON W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l20 lab=IBP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l21 lab=T5_B}
N 20 -300 40 -300 {lab=VDDS}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l22 lab=VDDS}
N 20 -270 20 -180 {lab=CG_T5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -240 0 0 {name=MT5_OFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l23 lab=VDDS}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l24 lab=T5}
N 120 -240 140 -240 {lab=VDDS}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l25 lab=VDDS}
N 120 -210 120 -180 {lab=CG_T5}
N 20 -180 120 -180 {lab=CG_T5}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l26 lab=CG_T5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -300 0 0 {name=MT4_ON W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l27 lab=IBP}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l28 lab=T4_B}
N 260 -300 280 -300 {lab=VDDS}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l29 lab=VDDS}
N 260 -270 260 -180 {lab=CG_T4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -240 0 0 {name=MT4_OFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l30 lab=VDDS}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l31 lab=T4}
N 360 -240 380 -240 {lab=VDDS}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l32 lab=VDDS}
N 360 -210 360 -180 {lab=CG_T4}
N 260 -180 360 -180 {lab=CG_T4}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l33 lab=CG_T4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -300 0 0 {name=MT3_ON W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l34 lab=IBP}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l35 lab=T3_B}
N 500 -300 520 -300 {lab=VDDS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l36 lab=VDDS}
N 500 -270 500 -180 {lab=CG_T3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -240 0 0 {name=MT3_OFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l37 lab=VDDS}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l38 lab=T3}
N 600 -240 620 -240 {lab=VDDS}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l39 lab=VDDS}
N 600 -210 600 -180 {lab=CG_T3}
N 500 -180 600 -180 {lab=CG_T3}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l40 lab=CG_T3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -300 0 0 {name=MT2_ON W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l41 lab=IBP}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l42 lab=T2_B}
N 740 -300 760 -300 {lab=VDDS}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l43 lab=VDDS}
N 740 -270 740 -180 {lab=CG_T2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -240 0 0 {name=MT2_OFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l44 lab=VDDS}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l45 lab=T2}
N 840 -240 860 -240 {lab=VDDS}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l46 lab=VDDS}
N 840 -210 840 -180 {lab=CG_T2}
N 740 -180 840 -180 {lab=CG_T2}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l47 lab=CG_T2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -300 0 0 {name=MT1_ON W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l48 lab=IBP}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l49 lab=T1_B}
N 980 -300 1000 -300 {lab=VDDS}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=l50 lab=VDDS}
N 980 -270 980 -180 {lab=CG_T1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -240 0 0 {name=MT1_OFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l51 lab=VDDS}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l52 lab=T1}
N 1080 -240 1100 -240 {lab=VDDS}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l53 lab=VDDS}
N 1080 -210 1080 -180 {lab=CG_T1}
N 980 -180 1080 -180 {lab=CG_T1}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l54 lab=CG_T1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=MT0_ON W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l55 lab=IBP}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l56 lab=T0_B}
N 1220 -300 1240 -300 {lab=VDDS}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l57 lab=VDDS}
N 1220 -270 1220 -180 {lab=CG_T0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -240 0 0 {name=MT0_OFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l58 lab=VDDS}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l59 lab=T0}
N 1320 -240 1340 -240 {lab=VDDS}
C {devices/lab_pin.sym} 1340 -240 0 1 {name=l60 lab=VDDS}
N 1320 -210 1320 -180 {lab=CG_T0}
N 1220 -180 1320 -180 {lab=CG_T0}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l61 lab=CG_T0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -300 0 0 {name=MHALF_ON W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l62 lab=IBP}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l63 lab=HALF_B}
N 1460 -300 1480 -300 {lab=VDDS}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l64 lab=VDDS}
N 1460 -270 1460 -180 {lab=CG_HALF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -240 0 0 {name=MHALF_OFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -270 0 1 {name=l65 lab=VDDS}
C {devices/lab_pin.sym} 1520 -240 0 0 {name=l66 lab=HALF}
N 1560 -240 1580 -240 {lab=VDDS}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l67 lab=VDDS}
N 1560 -210 1560 -180 {lab=CG_HALF}
N 1460 -180 1560 -180 {lab=CG_HALF}
C {devices/lab_pin.sym} 1460 -180 0 0 {name=l68 lab=CG_HALF}
T {passes VCP to a static gate} 0 -140 0 0 0.2 0.2 {}
T {MIRROR CORE} 680 20 0 0 0.4 0.4 {}
C {xschem/mirror_core.sym} 800 200 0 0 {name=XCORE}
C {devices/lab_pin.sym} 940 80 0 1 {name=l80 lab=VDDS}
C {devices/lab_pin.sym} 940 320 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 660 100 0 0 {name=l82 lab=FEED}
C {devices/lab_pin.sym} 660 140 0 0 {name=l83 lab=IBP}
C {devices/lab_pin.sym} 660 180 0 0 {name=l84 lab=CG_T5}
C {devices/lab_pin.sym} 660 200 0 0 {name=l85 lab=CG_T4}
C {devices/lab_pin.sym} 660 220 0 0 {name=l86 lab=CG_T3}
C {devices/lab_pin.sym} 660 240 0 0 {name=l87 lab=CG_T2}
C {devices/lab_pin.sym} 660 260 0 0 {name=l88 lab=CG_T1}
C {devices/lab_pin.sym} 660 280 0 0 {name=l89 lab=CG_T0}
C {devices/lab_pin.sym} 660 300 0 0 {name=l90 lab=CG_HALF}
C {devices/lab_pin.sym} 660 320 0 0 {name=l100 lab=BIAS_ON}
T {OUTPUT SWITCHES} 1160 120 0 0 0.4 0.4 {}
N 940 200 1200 200 {lab=OUT}
N 1200 200 1400 200 {lab=OUT}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l91 lab=OUT}
N 1200 200 1200 230 {lab=OUT}
N 1400 200 1400 230 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 260 0 0 {name=MANOD W=60 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {240 uA, under 20 mV drop} 1040 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l92 lab=ANOD_B}
N 1200 260 1220 260 {lab=VDDS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l93 lab=VDDS}
N 1200 290 1200 330 {lab=ELEC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 260 0 0 {name=MCAL W=60 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MANOD} 1420 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 260 0 0 {name=l94 lab=M_CAL_B}
N 1400 260 1420 260 {lab=VDDS}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l95 lab=VDDS}
N 1400 290 1400 330 {lab=CALN}
T {STEERING} 1560 120 0 0 0.4 0.4 {}
N 1400 200 1600 200 {lab=OUT}
N 1600 200 1600 230 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 260 0 0 {name=MSTEER_A W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1560 260 0 0 {name=l96 lab=ANOD}
N 1600 260 1620 260 {lab=VDDS}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l97 lab=VDDS}
N 1600 290 1600 320 {lab=STEER_MID}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 350 0 0 {name=MSTEER_C W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l98 lab=M_CAL}
N 1600 350 1620 350 {lab=VDDS}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l99 lab=VDDS}
N 1600 380 1600 420 {lab=DUMP}
C {devices/iopin.sym} 1600 420 1 0 {name=p27 lab=DUMP}
T {open while ANOD or M_CAL is closed;
240 uA at about 0.3 V} 1640 290 0 0 0.2 0.2 {}
T {WIRE LOADS} -440 620 0 0 0.4 0.4 {}
T {Pin wires and the control wires from the level shifters.} -440 660 0 0 0.2 0.2 {}
C {devices/capa.sym} -440 760 0 0 {name=CW_ELEC m=1 value=50f}
C {devices/lab_pin.sym} -440 730 0 0 {name=lc0 lab=ELEC}
C {devices/lab_pin.sym} -440 790 0 0 {name=lc1 lab=VSS}
C {devices/capa.sym} -340 760 0 0 {name=CW_CALN m=1 value=50f}
C {devices/lab_pin.sym} -340 730 0 0 {name=lc2 lab=CALN}
C {devices/lab_pin.sym} -340 790 0 0 {name=lc3 lab=VSS}
C {devices/capa.sym} -240 760 0 0 {name=CW_M_ON m=1 value=30f}
C {devices/lab_pin.sym} -240 730 0 0 {name=lc4 lab=M_ON}
C {devices/lab_pin.sym} -240 790 0 0 {name=lc5 lab=VSS}
C {devices/capa.sym} -140 760 0 0 {name=CW_M_ON_B m=1 value=30f}
C {devices/lab_pin.sym} -140 730 0 0 {name=lc6 lab=M_ON_B}
C {devices/lab_pin.sym} -140 790 0 0 {name=lc7 lab=VSS}
C {devices/capa.sym} -40 760 0 0 {name=CW_ANOD m=1 value=30f}
C {devices/lab_pin.sym} -40 730 0 0 {name=lc8 lab=ANOD}
C {devices/lab_pin.sym} -40 790 0 0 {name=lc9 lab=VSS}
C {devices/capa.sym} 60 760 0 0 {name=CW_ANOD_B m=1 value=30f}
C {devices/lab_pin.sym} 60 730 0 0 {name=lc10 lab=ANOD_B}
C {devices/lab_pin.sym} 60 790 0 0 {name=lc11 lab=VSS}
C {devices/capa.sym} 160 760 0 0 {name=CW_M_CAL m=1 value=30f}
C {devices/lab_pin.sym} 160 730 0 0 {name=lc12 lab=M_CAL}
C {devices/lab_pin.sym} 160 790 0 0 {name=lc13 lab=VSS}
C {devices/capa.sym} 260 760 0 0 {name=CW_M_CAL_B m=1 value=30f}
C {devices/lab_pin.sym} 260 730 0 0 {name=lc14 lab=M_CAL_B}
C {devices/lab_pin.sym} 260 790 0 0 {name=lc15 lab=VSS}
C {devices/capa.sym} 360 760 0 0 {name=CW_T0 m=1 value=30f}
C {devices/lab_pin.sym} 360 730 0 0 {name=lc16 lab=T0}
C {devices/lab_pin.sym} 360 790 0 0 {name=lc17 lab=VSS}
C {devices/capa.sym} 460 760 0 0 {name=CW_T0_B m=1 value=30f}
C {devices/lab_pin.sym} 460 730 0 0 {name=lc18 lab=T0_B}
C {devices/lab_pin.sym} 460 790 0 0 {name=lc19 lab=VSS}
C {devices/capa.sym} 560 760 0 0 {name=CW_T1 m=1 value=30f}
C {devices/lab_pin.sym} 560 730 0 0 {name=lc20 lab=T1}
C {devices/lab_pin.sym} 560 790 0 0 {name=lc21 lab=VSS}
C {devices/capa.sym} -440 920 0 0 {name=CW_T1_B m=1 value=30f}
C {devices/lab_pin.sym} -440 890 0 0 {name=lc22 lab=T1_B}
C {devices/lab_pin.sym} -440 950 0 0 {name=lc23 lab=VSS}
C {devices/capa.sym} -340 920 0 0 {name=CW_T2 m=1 value=30f}
C {devices/lab_pin.sym} -340 890 0 0 {name=lc24 lab=T2}
C {devices/lab_pin.sym} -340 950 0 0 {name=lc25 lab=VSS}
C {devices/capa.sym} -240 920 0 0 {name=CW_T2_B m=1 value=30f}
C {devices/lab_pin.sym} -240 890 0 0 {name=lc26 lab=T2_B}
C {devices/lab_pin.sym} -240 950 0 0 {name=lc27 lab=VSS}
C {devices/capa.sym} -140 920 0 0 {name=CW_T3 m=1 value=30f}
C {devices/lab_pin.sym} -140 890 0 0 {name=lc28 lab=T3}
C {devices/lab_pin.sym} -140 950 0 0 {name=lc29 lab=VSS}
C {devices/capa.sym} -40 920 0 0 {name=CW_T3_B m=1 value=30f}
C {devices/lab_pin.sym} -40 890 0 0 {name=lc30 lab=T3_B}
C {devices/lab_pin.sym} -40 950 0 0 {name=lc31 lab=VSS}
C {devices/capa.sym} 60 920 0 0 {name=CW_T4 m=1 value=30f}
C {devices/lab_pin.sym} 60 890 0 0 {name=lc32 lab=T4}
C {devices/lab_pin.sym} 60 950 0 0 {name=lc33 lab=VSS}
C {devices/capa.sym} 160 920 0 0 {name=CW_T4_B m=1 value=30f}
C {devices/lab_pin.sym} 160 890 0 0 {name=lc34 lab=T4_B}
C {devices/lab_pin.sym} 160 950 0 0 {name=lc35 lab=VSS}
C {devices/capa.sym} 260 920 0 0 {name=CW_T5 m=1 value=30f}
C {devices/lab_pin.sym} 260 890 0 0 {name=lc36 lab=T5}
C {devices/lab_pin.sym} 260 950 0 0 {name=lc37 lab=VSS}
C {devices/capa.sym} 360 920 0 0 {name=CW_T5_B m=1 value=30f}
C {devices/lab_pin.sym} 360 890 0 0 {name=lc38 lab=T5_B}
C {devices/lab_pin.sym} 360 950 0 0 {name=lc39 lab=VSS}
C {devices/capa.sym} 460 920 0 0 {name=CW_HALF m=1 value=30f}
C {devices/lab_pin.sym} 460 890 0 0 {name=lc40 lab=HALF}
C {devices/lab_pin.sym} 460 950 0 0 {name=lc41 lab=VSS}
C {devices/capa.sym} 560 920 0 0 {name=CW_HALF_B m=1 value=30f}
C {devices/lab_pin.sym} 560 890 0 0 {name=lc42 lab=HALF_B}
C {devices/lab_pin.sym} 560 950 0 0 {name=lc43 lab=VSS}
C {devices/capa.sym} 660 920 0 0 {name=CW_BIAS_ON m=1 value=30f}
C {devices/lab_pin.sym} 660 890 0 0 {name=lc44 lab=BIAS_ON}
C {devices/lab_pin.sym} 660 950 0 0 {name=lc45 lab=VSS}
