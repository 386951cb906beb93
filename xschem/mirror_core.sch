v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every unit is pfet_01v8 W=4.4 L=4 (1 % of the diode), in the VDDS well, sized for 240 uA.
Groups of whole units share their drain node and are drawn as one device with mult = units,
so each carries one area-scaled mismatch draw. Fractional legs are longer devices (L = 8 and 16 um), with W trimmed so that each weight holds
within about 2 % from 32 to 120 uA; stacks of L = 4 units drift by 10 % over that span.
The base is 92 units plus a fixed 1/8-unit leg (FINE), so the nominal balance sits at TRIM 31.5 during the
search, and the half-step leg switched in afterwards lands it on the diode current.
While the bias is down (FEED at VDDS, BIAS_ON low) the park devices hold the outer unit drains at VDDS, which keeps the thin gate oxide within 1.8 V.} -40 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDDS}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=FEED}
C {devices/ipin.sym} -300 -230 0 0 {name=p4 lab=VCP}
C {devices/ipin.sym} -300 -200 0 0 {name=p5 lab=CG_T5}
C {devices/ipin.sym} -300 -170 0 0 {name=p6 lab=CG_T4}
C {devices/ipin.sym} -300 -140 0 0 {name=p7 lab=CG_T3}
C {devices/ipin.sym} -300 20 0 0 {name=p8 lab=CG_T2}
C {devices/ipin.sym} -300 50 0 0 {name=p9 lab=CG_T1}
C {devices/ipin.sym} -300 80 0 0 {name=p10 lab=CG_T0}
C {devices/ipin.sym} -300 110 0 0 {name=p11 lab=CG_HALF}
C {devices/opin.sym} 2040 820 0 0 {name=p12 lab=OUT}
C {devices/ipin.sym} -300 1040 0 0 {name=p13 lab=BIAS_ON}
T {DIODE} -40 -160 0 0 0.3 0.3 {}
T {BASE OUTPUT} 160 -160 0 0 0.3 0.3 {}
T {TRIM LEGS, T5 TO T2} 560 -160 0 0 0.3 0.3 {}
T {FRACTIONAL LEGS} 1360 -160 0 0 0.3 0.3 {}
N -300 -60 20 -60 {lab=VDDS}
N 20 -60 220 -60 {lab=VDDS}
N 220 -60 420 -60 {lab=VDDS}
N 420 -60 620 -60 {lab=VDDS}
N 620 -60 820 -60 {lab=VDDS}
N 820 -60 1020 -60 {lab=VDDS}
N 1020 -60 1220 -60 {lab=VDDS}
N 1220 -60 1420 -60 {lab=VDDS}
N 1420 -60 1620 -60 {lab=VDDS}
N 1620 -60 1820 -60 {lab=VDDS}
C {devices/lab_pin.sym} -300 -60 0 0 {name=l1 lab=VDDS}
N -300 -100 -20 -100 {lab=FEED}
N -20 -100 180 -100 {lab=FEED}
N 180 -100 380 -100 {lab=FEED}
N 380 -100 580 -100 {lab=FEED}
N 580 -100 780 -100 {lab=FEED}
N 780 -100 980 -100 {lab=FEED}
N 980 -100 1180 -100 {lab=FEED}
N 1180 -100 1380 -100 {lab=FEED}
N 1380 -100 1580 -100 {lab=FEED}
N 1580 -100 1780 -100 {lab=FEED}
N 220 180 420 180 {lab=OUT}
N 420 180 620 180 {lab=OUT}
N 620 180 820 180 {lab=OUT}
N 820 180 1020 180 {lab=OUT}
N 1020 180 1100 180 {lab=OUT}
N 1100 180 1100 820 {lab=OUT}
N 1100 820 1220 820 {lab=OUT}
N 1220 820 1420 820 {lab=OUT}
N 1420 820 1620 820 {lab=OUT}
N 1620 820 1820 820 {lab=OUT}
N 1820 820 2020 820 {lab=OUT}
N 2020 820 2040 820 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD W=4.4 L=4 nf=1 mult=100 model=pfet_01v8 spiceprefix=X}
T {100 units, 1760 um2} 40 -30 0 0 0.2 0.2 {}
N 20 -60 20 -30 {lab=VDDS}
N -20 0 -20 -100 {lab=FEED}
N 20 0 40 0 {lab=VDDS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=VDDS}
N 20 30 20 50 {lab=DIODE_D}
N 20 50 20 70 {lab=DIODE_D}
C {devices/lab_pin.sym} 20 50 0 1 {name=l96 lab=DIODE_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MDC W=200 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {240 uA in moderate inversion} 40 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=VCP}
N 20 100 40 100 {lab=VDDS}
C {devices/lab_pin.sym} 40 100 0 1 {name=l4 lab=VDDS}
N 20 130 20 160 {lab=FEED}
C {devices/lab_pin.sym} 20 160 0 0 {name=l5 lab=FEED}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MB W=4.4 L=4 nf=1 mult=92 model=pfet_01v8 spiceprefix=X}
T {92 units, 1619 um2} 240 -30 0 0 0.2 0.2 {}
N 220 -60 220 -30 {lab=VDDS}
N 180 0 180 -100 {lab=FEED}
N 220 0 240 0 {lab=VDDS}
C {devices/lab_pin.sym} 240 0 0 1 {name=l6 lab=VDDS}
N 220 30 220 50 {lab=BASE_D}
N 220 50 220 70 {lab=BASE_D}
C {devices/lab_pin.sym} 220 50 0 1 {name=l97 lab=BASE_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MBC W=184 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {same density as MDC} 240 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 lab=VCP}
N 220 100 240 100 {lab=VDDS}
C {devices/lab_pin.sym} 240 100 0 1 {name=l8 lab=VDDS}
N 220 130 220 180 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MT5 W=4.4 L=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {8 units, 8 %} 640 -30 0 0 0.2 0.2 {}
N 620 -60 620 -30 {lab=VDDS}
N 580 0 580 -100 {lab=FEED}
N 620 0 640 0 {lab=VDDS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l9 lab=VDDS}
N 620 30 620 50 {lab=T5_D}
N 620 50 620 70 {lab=T5_D}
C {devices/lab_pin.sym} 620 50 0 1 {name=l98 lab=T5_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MT5C W=16 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {switched gate} 640 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=CG_T5}
N 620 100 640 100 {lab=VDDS}
C {devices/lab_pin.sym} 640 100 0 1 {name=l11 lab=VDDS}
N 620 130 620 180 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MT4 W=4.4 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {4 units, 4 %} 840 -30 0 0 0.2 0.2 {}
N 820 -60 820 -30 {lab=VDDS}
N 780 0 780 -100 {lab=FEED}
N 820 0 840 0 {lab=VDDS}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 lab=VDDS}
N 820 30 820 50 {lab=T4_D}
N 820 50 820 70 {lab=T4_D}
C {devices/lab_pin.sym} 820 50 0 1 {name=l99 lab=T4_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MT4C W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l13 lab=CG_T4}
N 820 100 840 100 {lab=VDDS}
C {devices/lab_pin.sym} 840 100 0 1 {name=l14 lab=VDDS}
N 820 130 820 180 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MT3 W=4.4 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 2 %} 1040 -30 0 0 0.2 0.2 {}
N 1020 -60 1020 -30 {lab=VDDS}
N 980 0 980 -100 {lab=FEED}
N 1020 0 1040 0 {lab=VDDS}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l15 lab=VDDS}
N 1020 30 1020 50 {lab=T3_D}
N 1020 50 1020 70 {lab=T3_D}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l100 lab=T3_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 0 {name=MT3C W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l16 lab=CG_T3}
N 1020 100 1040 100 {lab=VDDS}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l17 lab=VDDS}
N 1020 130 1020 180 {lab=OUT}
N 1820 -60 2020 -60 {lab=VDDS}
N 1780 -100 1980 -100 {lab=FEED}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MT2 W=4.4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1 unit, 1 %} 1240 -30 0 0 0.2 0.2 {}
N 1220 -60 1220 -30 {lab=VDDS}
N 1180 0 1180 -100 {lab=FEED}
N 1220 0 1240 0 {lab=VDDS}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l18 lab=VDDS}
N 1220 30 1220 50 {lab=T2_D}
N 1220 50 1220 70 {lab=T2_D}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l101 lab=T2_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=MT2C W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l19 lab=CG_T2}
N 1220 100 1240 100 {lab=VDDS}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l20 lab=VDDS}
N 1220 130 1220 820 {lab=OUT}
T {FINE: fixed 1/8 unit of the base,
two L=16 units in series} 1450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MFINE_0 W=4.86 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1420 -60 1420 -30 {lab=VDDS}
N 1380 0 1380 -100 {lab=FEED}
N 1420 0 1440 0 {lab=VDDS}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l30 lab=VDDS}
N 1420 30 1420 40 {lab=FINE_S1}
N 1420 40 1420 50 {lab=FINE_S1}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l102 lab=FINE_S1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=MFINE_1 W=4.86 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l31 lab=FEED}
N 1420 80 1440 80 {lab=VDDS}
C {devices/lab_pin.sym} 1440 80 0 1 {name=l32 lab=VDDS}
N 1420 110 1420 140 {lab=FINE_D}
N 1420 140 1420 170 {lab=FINE_D}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l103 lab=FINE_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 200 0 0 {name=MFINEC W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l33 lab=VCP}
N 1420 200 1440 200 {lab=VDDS}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l34 lab=VDDS}
N 1420 230 1420 820 {lab=OUT}
T {T1: 0.5 %, one L=8 device;
W trimmed for the weight
at 32 to 120 uA} 1650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MT1 W=4.91 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 -60 1620 -30 {lab=VDDS}
N 1580 0 1580 -100 {lab=FEED}
N 1620 0 1640 0 {lab=VDDS}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l35 lab=VDDS}
N 1620 30 1620 140 {lab=T1_D}
N 1620 140 1620 170 {lab=T1_D}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l104 lab=T1_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=MT1C W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l36 lab=CG_T1}
N 1620 200 1640 200 {lab=VDDS}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l37 lab=VDDS}
N 1620 230 1620 820 {lab=OUT}
T {T0: 0.25 %, one L=16 device} 1850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT0 W=4.92 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 -60 1820 -30 {lab=VDDS}
N 1780 0 1780 -100 {lab=FEED}
N 1820 0 1840 0 {lab=VDDS}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l38 lab=VDDS}
N 1820 30 1820 140 {lab=T0_D}
N 1820 140 1820 170 {lab=T0_D}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l105 lab=T0_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=MT0C W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l39 lab=CG_T0}
N 1820 200 1840 200 {lab=VDDS}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l40 lab=VDDS}
N 1820 230 1820 820 {lab=OUT}
T {HALF: 0.125 %, on after the
search; two L=16 in series} 2050 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MHALF_0 W=4.86 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2020 -60 2020 -30 {lab=VDDS}
N 1980 0 1980 -100 {lab=FEED}
N 2020 0 2040 0 {lab=VDDS}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l41 lab=VDDS}
N 2020 30 2020 40 {lab=HALF_S1}
N 2020 40 2020 50 {lab=HALF_S1}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l106 lab=HALF_S1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 80 0 0 {name=MHALF_1 W=4.86 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 80 0 0 {name=l42 lab=FEED}
N 2020 80 2040 80 {lab=VDDS}
C {devices/lab_pin.sym} 2040 80 0 1 {name=l43 lab=VDDS}
N 2020 110 2020 140 {lab=HALF_D}
N 2020 140 2020 170 {lab=HALF_D}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l107 lab=HALF_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=MHALFC W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l44 lab=CG_HALF}
N 2020 200 2040 200 {lab=VDDS}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l45 lab=VDDS}
N 2020 230 2020 820 {lab=OUT}
T {DRAIN PARKING} -40 850 0 0 0.3 0.3 {}
T {Minimum size. Off, each leaks about
2 pA at ff and 70 C, against a smallest
leg current of several nA. On, each
gives about 77 uA with 1 V across it.} 320 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 900 0 0 {name=l108 lab=VDDS}
N -300 900 20 900 {lab=VDDS}
N 20 900 220 900 {lab=VDDS}
N 220 900 620 900 {lab=VDDS}
N 620 900 820 900 {lab=VDDS}
N 820 900 1020 900 {lab=VDDS}
N 1020 900 1220 900 {lab=VDDS}
N 1220 900 1420 900 {lab=VDDS}
N 1420 900 1620 900 {lab=VDDS}
N 1620 900 1820 900 {lab=VDDS}
N 1820 900 2020 900 {lab=VDDS}
N -300 1040 -20 1040 {lab=BIAS_ON}
N -20 1040 180 1040 {lab=BIAS_ON}
N 180 1040 580 1040 {lab=BIAS_ON}
N 580 1040 780 1040 {lab=BIAS_ON}
N 780 1040 980 1040 {lab=BIAS_ON}
N 980 1040 1180 1040 {lab=BIAS_ON}
N 1180 1040 1380 1040 {lab=BIAS_ON}
N 1380 1040 1580 1040 {lab=BIAS_ON}
N 1580 1040 1780 1040 {lab=BIAS_ON}
N 1780 1040 1980 1040 {lab=BIAS_ON}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MPARK_DIODE W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 900 20 930 {lab=VDDS}
N 20 960 40 960 {lab=VDDS}
C {devices/lab_pin.sym} 40 960 0 1 {name=l109 lab=VDDS}
N -20 960 -20 1040 {lab=BIAS_ON}
N 20 990 20 1010 {lab=DIODE_D}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l110 lab=DIODE_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 960 0 0 {name=MPARK_BASE W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 900 220 930 {lab=VDDS}
N 220 960 240 960 {lab=VDDS}
C {devices/lab_pin.sym} 240 960 0 1 {name=l111 lab=VDDS}
N 180 960 180 1040 {lab=BIAS_ON}
N 220 990 220 1010 {lab=BASE_D}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l112 lab=BASE_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 960 0 0 {name=MPARK_T5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 620 900 620 930 {lab=VDDS}
N 620 960 640 960 {lab=VDDS}
C {devices/lab_pin.sym} 640 960 0 1 {name=l113 lab=VDDS}
N 580 960 580 1040 {lab=BIAS_ON}
N 620 990 620 1010 {lab=T5_D}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l114 lab=T5_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 960 0 0 {name=MPARK_T4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 820 900 820 930 {lab=VDDS}
N 820 960 840 960 {lab=VDDS}
C {devices/lab_pin.sym} 840 960 0 1 {name=l115 lab=VDDS}
N 780 960 780 1040 {lab=BIAS_ON}
N 820 990 820 1010 {lab=T4_D}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l116 lab=T4_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 960 0 0 {name=MPARK_T3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 900 1020 930 {lab=VDDS}
N 1020 960 1040 960 {lab=VDDS}
C {devices/lab_pin.sym} 1040 960 0 1 {name=l117 lab=VDDS}
N 980 960 980 1040 {lab=BIAS_ON}
N 1020 990 1020 1010 {lab=T3_D}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l118 lab=T3_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 960 0 0 {name=MPARK_T2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1220 900 1220 930 {lab=VDDS}
N 1220 960 1240 960 {lab=VDDS}
C {devices/lab_pin.sym} 1240 960 0 1 {name=l119 lab=VDDS}
N 1180 960 1180 1040 {lab=BIAS_ON}
N 1220 990 1220 1010 {lab=T2_D}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l120 lab=T2_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 960 0 0 {name=MPARK_FINE W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1420 900 1420 930 {lab=VDDS}
N 1420 960 1440 960 {lab=VDDS}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l121 lab=VDDS}
N 1380 960 1380 1040 {lab=BIAS_ON}
N 1420 990 1420 1010 {lab=FINE_D}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l122 lab=FINE_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=MPARK_T1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1620 900 1620 930 {lab=VDDS}
N 1620 960 1640 960 {lab=VDDS}
C {devices/lab_pin.sym} 1640 960 0 1 {name=l123 lab=VDDS}
N 1580 960 1580 1040 {lab=BIAS_ON}
N 1620 990 1620 1010 {lab=T1_D}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l124 lab=T1_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 960 0 0 {name=MPARK_T0 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1820 900 1820 930 {lab=VDDS}
N 1820 960 1840 960 {lab=VDDS}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l125 lab=VDDS}
N 1780 960 1780 1040 {lab=BIAS_ON}
N 1820 990 1820 1010 {lab=T0_D}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l126 lab=T0_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 960 0 0 {name=MPARK_HALF W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 2020 900 2020 930 {lab=VDDS}
N 2020 960 2040 960 {lab=VDDS}
C {devices/lab_pin.sym} 2040 960 0 1 {name=l127 lab=VDDS}
N 1980 960 1980 1040 {lab=BIAS_ON}
N 2020 990 2020 1010 {lab=HALF_D}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l128 lab=HALF_D}
