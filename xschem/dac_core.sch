v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S BRANCH (cathodic)} 0 -330 0 0 0.5 0.5 {}
T {F BRANCH (feeds the source mirror)} 2080 -330 0 0 0.5 0.5 {}
T {Every unit is nfet_01v8 W=4 L=20: 4 uA at Vov 0.4 V, sigma(I) 0.17 %.
Every cascode is nfet_g5v0d10v5 W=10 L=1 a unit, in weak inversion at 4 uA and saturated from 0.15 V.
Units of one group are drawn as separate cells that share their drain node, so each group
is one unit and one cascode with mult = number of units (one area-scaled mismatch draw).
Leg A serves range 0 and up, leg B range 1 and up, leg C (two units a bit) range 2.} 0 -470 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=CG_A0}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=CG_A1}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=CG_A2}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=CG_A3}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=CG_B0}
C {devices/ipin.sym} -300 50 0 0 {name=p6 lab=CG_B1}
C {devices/ipin.sym} -300 80 0 0 {name=p7 lab=CG_B2}
C {devices/ipin.sym} -300 110 0 0 {name=p8 lab=CG_B3}
C {devices/ipin.sym} -300 140 0 0 {name=p9 lab=CG_C0}
C {devices/ipin.sym} -300 170 0 0 {name=p10 lab=CG_C1}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=CG_C2}
C {devices/ipin.sym} -300 230 0 0 {name=p12 lab=CG_C3}
C {devices/opin.sym} -120 -170 0 1 {name=p13 lab=S_CASC}
C {devices/ipin.sym} -120 90 0 0 {name=p14 lab=VGN}
C {devices/iopin.sym} -120 60 0 1 {name=p15 lab=VSS}
C {devices/opin.sym} 3980 -170 0 0 {name=p16 lab=F_CASC}
C {devices/iopin.sym} 1940 -200 3 0 {name=p17 lab=IREF}
C {devices/ipin.sym} 1880 -100 0 0 {name=p18 lab=VCN}
T {BUSES} -120 -250 0 0 0.3 0.3 {}
N -120 -170 20 -170 {lab=S_CASC}
N 20 -170 180 -170 {lab=S_CASC}
N 180 -170 340 -170 {lab=S_CASC}
N 340 -170 500 -170 {lab=S_CASC}
N 500 -170 660 -170 {lab=S_CASC}
N 660 -170 820 -170 {lab=S_CASC}
N 820 -170 980 -170 {lab=S_CASC}
N 980 -170 1140 -170 {lab=S_CASC}
N 1140 -170 1300 -170 {lab=S_CASC}
N 1300 -170 1460 -170 {lab=S_CASC}
N 1460 -170 1620 -170 {lab=S_CASC}
N 1620 -170 1780 -170 {lab=S_CASC}
N 2100 -170 2260 -170 {lab=F_CASC}
N 2260 -170 2420 -170 {lab=F_CASC}
N 2420 -170 2580 -170 {lab=F_CASC}
N 2580 -170 2740 -170 {lab=F_CASC}
N 2740 -170 2900 -170 {lab=F_CASC}
N 2900 -170 3060 -170 {lab=F_CASC}
N 3060 -170 3220 -170 {lab=F_CASC}
N 3220 -170 3380 -170 {lab=F_CASC}
N 3380 -170 3540 -170 {lab=F_CASC}
N 3540 -170 3700 -170 {lab=F_CASC}
N 3700 -170 3860 -170 {lab=F_CASC}
N 3860 -170 3980 -170 {lab=F_CASC}
N -120 60 20 60 {lab=VSS}
N 20 60 180 60 {lab=VSS}
N 180 60 340 60 {lab=VSS}
N 340 60 500 60 {lab=VSS}
N 500 60 660 60 {lab=VSS}
N 660 60 820 60 {lab=VSS}
N 820 60 980 60 {lab=VSS}
N 980 60 1140 60 {lab=VSS}
N 1140 60 1300 60 {lab=VSS}
N 1300 60 1460 60 {lab=VSS}
N 1460 60 1620 60 {lab=VSS}
N 1620 60 1780 60 {lab=VSS}
N 1780 60 1940 60 {lab=VSS}
N 1940 60 2100 60 {lab=VSS}
N 2100 60 2260 60 {lab=VSS}
N 2260 60 2420 60 {lab=VSS}
N 2420 60 2580 60 {lab=VSS}
N 2580 60 2740 60 {lab=VSS}
N 2740 60 2900 60 {lab=VSS}
N 2900 60 3060 60 {lab=VSS}
N 3060 60 3220 60 {lab=VSS}
N 3220 60 3380 60 {lab=VSS}
N 3380 60 3540 60 {lab=VSS}
N 3540 60 3700 60 {lab=VSS}
N 3700 60 3860 60 {lab=VSS}
N -120 90 -20 90 {lab=VGN}
N -20 90 140 90 {lab=VGN}
N 140 90 300 90 {lab=VGN}
N 300 90 460 90 {lab=VGN}
N 460 90 620 90 {lab=VGN}
N 620 90 780 90 {lab=VGN}
N 780 90 940 90 {lab=VGN}
N 940 90 1100 90 {lab=VGN}
N 1100 90 1260 90 {lab=VGN}
N 1260 90 1420 90 {lab=VGN}
N 1420 90 1580 90 {lab=VGN}
N 1580 90 1740 90 {lab=VGN}
N 1740 90 1900 90 {lab=VGN}
N 1900 90 2060 90 {lab=VGN}
N 2060 90 2220 90 {lab=VGN}
N 2220 90 2380 90 {lab=VGN}
N 2380 90 2540 90 {lab=VGN}
N 2540 90 2700 90 {lab=VGN}
N 2700 90 2860 90 {lab=VGN}
N 2860 90 3020 90 {lab=VGN}
N 3020 90 3180 90 {lab=VGN}
N 3180 90 3340 90 {lab=VGN}
N 3340 90 3500 90 {lab=VGN}
N 3500 90 3660 90 {lab=VGN}
N 3660 90 3820 90 {lab=VGN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MC_S_A0 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU_S_A0 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -70 20 -30 {lab=MID_S_A0}
N 20 -130 20 -170 {lab=S_CASC}
N -20 -100 -40 -100 {lab=CG_A0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l10 lab=CG_A0}
N 20 -100 40 -100 {lab=VSS}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l11 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l12 lab=VSS}
N 20 30 20 60 {lab=VSS}
N -20 0 -20 90 {lab=VGN}
T {1 unit
bit 0, leg A} -30 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -100 0 0 {name=MC_S_A1 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MU_S_A1 W=4 L=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 180 -70 180 -30 {lab=MID_S_A1}
N 180 -130 180 -170 {lab=S_CASC}
N 140 -100 120 -100 {lab=CG_A1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l13 lab=CG_A1}
N 180 -100 200 -100 {lab=VSS}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l14 lab=VSS}
N 180 0 200 0 {lab=VSS}
C {devices/lab_pin.sym} 200 0 0 1 {name=l15 lab=VSS}
N 180 30 180 60 {lab=VSS}
N 140 0 140 90 {lab=VGN}
T {2 units
bit 1, leg A} 130 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -100 0 0 {name=MC_S_A2 W=10 L=1 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MU_S_A2 W=4 L=20 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 340 -70 340 -30 {lab=MID_S_A2}
N 340 -130 340 -170 {lab=S_CASC}
N 300 -100 280 -100 {lab=CG_A2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l16 lab=CG_A2}
N 340 -100 360 -100 {lab=VSS}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l17 lab=VSS}
N 340 0 360 0 {lab=VSS}
C {devices/lab_pin.sym} 360 0 0 1 {name=l18 lab=VSS}
N 340 30 340 60 {lab=VSS}
N 300 0 300 90 {lab=VGN}
T {4 units
bit 2, leg A} 290 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -100 0 0 {name=MC_S_A3 W=10 L=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MU_S_A3 W=4 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 500 -70 500 -30 {lab=MID_S_A3}
N 500 -130 500 -170 {lab=S_CASC}
N 460 -100 440 -100 {lab=CG_A3}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l19 lab=CG_A3}
N 500 -100 520 -100 {lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l20 lab=VSS}
N 500 0 520 0 {lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l21 lab=VSS}
N 500 30 500 60 {lab=VSS}
N 460 0 460 90 {lab=VGN}
T {8 units
bit 3, leg A} 450 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -100 0 0 {name=MC_S_B0 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MU_S_B0 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 -70 660 -30 {lab=MID_S_B0}
N 660 -130 660 -170 {lab=S_CASC}
N 620 -100 600 -100 {lab=CG_B0}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l22 lab=CG_B0}
N 660 -100 680 -100 {lab=VSS}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l23 lab=VSS}
N 660 0 680 0 {lab=VSS}
C {devices/lab_pin.sym} 680 0 0 1 {name=l24 lab=VSS}
N 660 30 660 60 {lab=VSS}
N 620 0 620 90 {lab=VGN}
T {1 unit
bit 0, leg B} 610 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=MC_S_B1 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MU_S_B1 W=4 L=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 820 -70 820 -30 {lab=MID_S_B1}
N 820 -130 820 -170 {lab=S_CASC}
N 780 -100 760 -100 {lab=CG_B1}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l25 lab=CG_B1}
N 820 -100 840 -100 {lab=VSS}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l26 lab=VSS}
N 820 0 840 0 {lab=VSS}
C {devices/lab_pin.sym} 840 0 0 1 {name=l27 lab=VSS}
N 820 30 820 60 {lab=VSS}
N 780 0 780 90 {lab=VGN}
T {2 units
bit 1, leg B} 770 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -100 0 0 {name=MC_S_B2 W=10 L=1 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MU_S_B2 W=4 L=20 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 980 -70 980 -30 {lab=MID_S_B2}
N 980 -130 980 -170 {lab=S_CASC}
N 940 -100 920 -100 {lab=CG_B2}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l28 lab=CG_B2}
N 980 -100 1000 -100 {lab=VSS}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l29 lab=VSS}
N 980 0 1000 0 {lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l30 lab=VSS}
N 980 30 980 60 {lab=VSS}
N 940 0 940 90 {lab=VGN}
T {4 units
bit 2, leg B} 930 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -100 0 0 {name=MC_S_B3 W=10 L=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MU_S_B3 W=4 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 1140 -70 1140 -30 {lab=MID_S_B3}
N 1140 -130 1140 -170 {lab=S_CASC}
N 1100 -100 1080 -100 {lab=CG_B3}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l31 lab=CG_B3}
N 1140 -100 1160 -100 {lab=VSS}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l32 lab=VSS}
N 1140 0 1160 0 {lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l33 lab=VSS}
N 1140 30 1140 60 {lab=VSS}
N 1100 0 1100 90 {lab=VGN}
T {8 units
bit 3, leg B} 1090 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -100 0 0 {name=MC_S_C0 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MU_S_C0 W=4 L=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 1300 -70 1300 -30 {lab=MID_S_C0}
N 1300 -130 1300 -170 {lab=S_CASC}
N 1260 -100 1240 -100 {lab=CG_C0}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l34 lab=CG_C0}
N 1300 -100 1320 -100 {lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l35 lab=VSS}
N 1300 0 1320 0 {lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 lab=VSS}
N 1300 30 1300 60 {lab=VSS}
N 1260 0 1260 90 {lab=VGN}
T {2 units
bit 0, leg C} 1250 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -100 0 0 {name=MC_S_C1 W=10 L=1 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MU_S_C1 W=4 L=20 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 1460 -70 1460 -30 {lab=MID_S_C1}
N 1460 -130 1460 -170 {lab=S_CASC}
N 1420 -100 1400 -100 {lab=CG_C1}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l37 lab=CG_C1}
N 1460 -100 1480 -100 {lab=VSS}
C {devices/lab_pin.sym} 1480 -100 0 1 {name=l38 lab=VSS}
N 1460 0 1480 0 {lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l39 lab=VSS}
N 1460 30 1460 60 {lab=VSS}
N 1420 0 1420 90 {lab=VGN}
T {4 units
bit 1, leg C} 1410 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MC_S_C2 W=10 L=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MU_S_C2 W=4 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 1620 -70 1620 -30 {lab=MID_S_C2}
N 1620 -130 1620 -170 {lab=S_CASC}
N 1580 -100 1560 -100 {lab=CG_C2}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l40 lab=CG_C2}
N 1620 -100 1640 -100 {lab=VSS}
C {devices/lab_pin.sym} 1640 -100 0 1 {name=l41 lab=VSS}
N 1620 0 1640 0 {lab=VSS}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l42 lab=VSS}
N 1620 30 1620 60 {lab=VSS}
N 1580 0 1580 90 {lab=VGN}
T {8 units
bit 2, leg C} 1570 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -100 0 0 {name=MC_S_C3 W=10 L=1 nf=1 mult=16 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MU_S_C3 W=4 L=20 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
N 1780 -70 1780 -30 {lab=MID_S_C3}
N 1780 -130 1780 -170 {lab=S_CASC}
N 1740 -100 1720 -100 {lab=CG_C3}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l43 lab=CG_C3}
N 1780 -100 1800 -100 {lab=VSS}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l44 lab=VSS}
N 1780 0 1800 0 {lab=VSS}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l45 lab=VSS}
N 1780 30 1780 60 {lab=VSS}
N 1740 0 1740 90 {lab=VGN}
T {16 units
bit 3, leg C} 1730 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -100 0 0 {name=MC_REF W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MU_REF W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1940 -70 1940 -30 {lab=MID_REF}
N 1940 -130 1940 -200 {lab=IREF}
N 1900 -100 1880 -100 {lab=VCN}
N 1940 -100 1960 -100 {lab=VSS}
C {devices/lab_pin.sym} 1960 -100 0 1 {name=l46 lab=VSS}
N 1940 0 1960 0 {lab=VSS}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l47 lab=VSS}
N 1940 30 1940 60 {lab=VSS}
N 1900 0 1900 90 {lab=VGN}
T {REFERENCE
unit at the array centre;
the gate-line amplifier holds
its drain at VCN} 1870 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 -100 0 0 {name=MC_F_A0 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MU_F_A0 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2100 -70 2100 -30 {lab=MID_F_A0}
N 2100 -130 2100 -170 {lab=F_CASC}
N 2060 -100 2040 -100 {lab=CG_A0}
C {devices/lab_pin.sym} 2040 -100 0 0 {name=l48 lab=CG_A0}
N 2100 -100 2120 -100 {lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l49 lab=VSS}
N 2100 0 2120 0 {lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l50 lab=VSS}
N 2100 30 2100 60 {lab=VSS}
N 2060 0 2060 90 {lab=VGN}
T {1 unit
bit 0, leg A} 2050 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 -100 0 0 {name=MC_F_A1 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MU_F_A1 W=4 L=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 2260 -70 2260 -30 {lab=MID_F_A1}
N 2260 -130 2260 -170 {lab=F_CASC}
N 2220 -100 2200 -100 {lab=CG_A1}
C {devices/lab_pin.sym} 2200 -100 0 0 {name=l51 lab=CG_A1}
N 2260 -100 2280 -100 {lab=VSS}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l52 lab=VSS}
N 2260 0 2280 0 {lab=VSS}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l53 lab=VSS}
N 2260 30 2260 60 {lab=VSS}
N 2220 0 2220 90 {lab=VGN}
T {2 units
bit 1, leg A} 2210 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MC_F_A2 W=10 L=1 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MU_F_A2 W=4 L=20 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 2420 -70 2420 -30 {lab=MID_F_A2}
N 2420 -130 2420 -170 {lab=F_CASC}
N 2380 -100 2360 -100 {lab=CG_A2}
C {devices/lab_pin.sym} 2360 -100 0 0 {name=l54 lab=CG_A2}
N 2420 -100 2440 -100 {lab=VSS}
C {devices/lab_pin.sym} 2440 -100 0 1 {name=l55 lab=VSS}
N 2420 0 2440 0 {lab=VSS}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l56 lab=VSS}
N 2420 30 2420 60 {lab=VSS}
N 2380 0 2380 90 {lab=VGN}
T {4 units
bit 2, leg A} 2370 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 -100 0 0 {name=MC_F_A3 W=10 L=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MU_F_A3 W=4 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 2580 -70 2580 -30 {lab=MID_F_A3}
N 2580 -130 2580 -170 {lab=F_CASC}
N 2540 -100 2520 -100 {lab=CG_A3}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=l57 lab=CG_A3}
N 2580 -100 2600 -100 {lab=VSS}
C {devices/lab_pin.sym} 2600 -100 0 1 {name=l58 lab=VSS}
N 2580 0 2600 0 {lab=VSS}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l59 lab=VSS}
N 2580 30 2580 60 {lab=VSS}
N 2540 0 2540 90 {lab=VGN}
T {8 units
bit 3, leg A} 2530 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 -100 0 0 {name=MC_F_B0 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=MU_F_B0 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2740 -70 2740 -30 {lab=MID_F_B0}
N 2740 -130 2740 -170 {lab=F_CASC}
N 2700 -100 2680 -100 {lab=CG_B0}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l60 lab=CG_B0}
N 2740 -100 2760 -100 {lab=VSS}
C {devices/lab_pin.sym} 2760 -100 0 1 {name=l61 lab=VSS}
N 2740 0 2760 0 {lab=VSS}
C {devices/lab_pin.sym} 2760 0 0 1 {name=l62 lab=VSS}
N 2740 30 2740 60 {lab=VSS}
N 2700 0 2700 90 {lab=VGN}
T {1 unit
bit 0, leg B} 2690 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 -100 0 0 {name=MC_F_B1 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MU_F_B1 W=4 L=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 2900 -70 2900 -30 {lab=MID_F_B1}
N 2900 -130 2900 -170 {lab=F_CASC}
N 2860 -100 2840 -100 {lab=CG_B1}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l63 lab=CG_B1}
N 2900 -100 2920 -100 {lab=VSS}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l64 lab=VSS}
N 2900 0 2920 0 {lab=VSS}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l65 lab=VSS}
N 2900 30 2900 60 {lab=VSS}
N 2860 0 2860 90 {lab=VGN}
T {2 units
bit 1, leg B} 2850 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 -100 0 0 {name=MC_F_B2 W=10 L=1 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 0 0 0 {name=MU_F_B2 W=4 L=20 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 3060 -70 3060 -30 {lab=MID_F_B2}
N 3060 -130 3060 -170 {lab=F_CASC}
N 3020 -100 3000 -100 {lab=CG_B2}
C {devices/lab_pin.sym} 3000 -100 0 0 {name=l66 lab=CG_B2}
N 3060 -100 3080 -100 {lab=VSS}
C {devices/lab_pin.sym} 3080 -100 0 1 {name=l67 lab=VSS}
N 3060 0 3080 0 {lab=VSS}
C {devices/lab_pin.sym} 3080 0 0 1 {name=l68 lab=VSS}
N 3060 30 3060 60 {lab=VSS}
N 3020 0 3020 90 {lab=VGN}
T {4 units
bit 2, leg B} 3010 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -100 0 0 {name=MC_F_B3 W=10 L=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MU_F_B3 W=4 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 3220 -70 3220 -30 {lab=MID_F_B3}
N 3220 -130 3220 -170 {lab=F_CASC}
N 3180 -100 3160 -100 {lab=CG_B3}
C {devices/lab_pin.sym} 3160 -100 0 0 {name=l69 lab=CG_B3}
N 3220 -100 3240 -100 {lab=VSS}
C {devices/lab_pin.sym} 3240 -100 0 1 {name=l70 lab=VSS}
N 3220 0 3240 0 {lab=VSS}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l71 lab=VSS}
N 3220 30 3220 60 {lab=VSS}
N 3180 0 3180 90 {lab=VGN}
T {8 units
bit 3, leg B} 3170 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 -100 0 0 {name=MC_F_C0 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=MU_F_C0 W=4 L=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 3380 -70 3380 -30 {lab=MID_F_C0}
N 3380 -130 3380 -170 {lab=F_CASC}
N 3340 -100 3320 -100 {lab=CG_C0}
C {devices/lab_pin.sym} 3320 -100 0 0 {name=l72 lab=CG_C0}
N 3380 -100 3400 -100 {lab=VSS}
C {devices/lab_pin.sym} 3400 -100 0 1 {name=l73 lab=VSS}
N 3380 0 3400 0 {lab=VSS}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l74 lab=VSS}
N 3380 30 3380 60 {lab=VSS}
N 3340 0 3340 90 {lab=VGN}
T {2 units
bit 0, leg C} 3330 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 -100 0 0 {name=MC_F_C1 W=10 L=1 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3520 0 0 0 {name=MU_F_C1 W=4 L=20 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 3540 -70 3540 -30 {lab=MID_F_C1}
N 3540 -130 3540 -170 {lab=F_CASC}
N 3500 -100 3480 -100 {lab=CG_C1}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l75 lab=CG_C1}
N 3540 -100 3560 -100 {lab=VSS}
C {devices/lab_pin.sym} 3560 -100 0 1 {name=l76 lab=VSS}
N 3540 0 3560 0 {lab=VSS}
C {devices/lab_pin.sym} 3560 0 0 1 {name=l77 lab=VSS}
N 3540 30 3540 60 {lab=VSS}
N 3500 0 3500 90 {lab=VGN}
T {4 units
bit 1, leg C} 3490 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3680 -100 0 0 {name=MC_F_C2 W=10 L=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 0 0 0 {name=MU_F_C2 W=4 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 3700 -70 3700 -30 {lab=MID_F_C2}
N 3700 -130 3700 -170 {lab=F_CASC}
N 3660 -100 3640 -100 {lab=CG_C2}
C {devices/lab_pin.sym} 3640 -100 0 0 {name=l78 lab=CG_C2}
N 3700 -100 3720 -100 {lab=VSS}
C {devices/lab_pin.sym} 3720 -100 0 1 {name=l79 lab=VSS}
N 3700 0 3720 0 {lab=VSS}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l80 lab=VSS}
N 3700 30 3700 60 {lab=VSS}
N 3660 0 3660 90 {lab=VGN}
T {8 units
bit 2, leg C} 3650 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 -100 0 0 {name=MC_F_C3 W=10 L=1 nf=1 mult=16 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3840 0 0 0 {name=MU_F_C3 W=4 L=20 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
N 3860 -70 3860 -30 {lab=MID_F_C3}
N 3860 -130 3860 -170 {lab=F_CASC}
N 3820 -100 3800 -100 {lab=CG_C3}
C {devices/lab_pin.sym} 3800 -100 0 0 {name=l81 lab=CG_C3}
N 3860 -100 3880 -100 {lab=VSS}
C {devices/lab_pin.sym} 3880 -100 0 1 {name=l82 lab=VSS}
N 3860 0 3880 0 {lab=VSS}
C {devices/lab_pin.sym} 3880 0 0 1 {name=l83 lab=VSS}
N 3860 30 3860 60 {lab=VSS}
N 3820 0 3820 90 {lab=VGN}
T {16 units
bit 3, leg C} 3810 -240 0 0 0.2 0.2 {}
