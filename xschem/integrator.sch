v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} 40 -980 0 0 0.4 0.4 {}
T {CLASS-AB OUTPUT} 620 -980 0 0 0.4 0.4 {}
T {FEEDBACK AND RESET} 1140 -980 0 0 0.4 0.4 {}
T {CLASS-AB BIAS} 40 20 0 0 0.4 0.4 {}
T {ENABLE FROM IB} 1080 20 0 0 0.4 0.4 {}
T {M3: 2 uA load,
Vsg near GP} 40 -870 0 0 0.2 0.2 {}
T {matched to M3} 495 -870 0 0 0.2 0.2 {}
T {M1: gm/I 7 sets the UGF,
sigma(Vos) 1.5 mV} 20 -500 0 0 0.2 0.2 {}
T {matched to M1} 530 -505 0 0 0.2 0.2 {}
T {4 uA tail,
4 V/us slew} 400 -385 0 0 0.2 0.2 {}
T {two 0.5 uA units,
Vov 0.12 V} -150 -330 0 0 0.2 0.2 {}
T {metal strap,
loop probe point} -110 -600 0 0 0.2 0.2 {}
T {1 uA into the
class-AB control} 710 -875 0 0 0.2 0.2 {}
T {0.5 uA floating
control} 540 -665 0 0 0.2 0.2 {}
T {0.5 uA floating
control} 950 -590 0 0 0.2 0.2 {}
T {1 uA out of the
class-AB control} 710 -370 0 0 0.2 0.2 {}
T {MP off
without IB} 930 -875 0 0 0.2 0.2 {}
T {MN off
without IB} 930 -425 0 0 0.2 0.2 {}
T {Miller, 1 pF} 1075 -705 0 0 0.2 0.2 {}
T {4 uA idle, sources
over 20 uA} 1160 -825 0 0 0.2 0.2 {}
T {4 uA idle, sinks
over 20 uA} 1160 -405 0 0 0.2 0.2 {}
T {CW_INTOUT: route to the comparator, estimate} 1120 -665 0 0 0.2 0.2 {}
T {CINT: 6 pF, a 2 V ramp at 1 uA} 1120 -620 0 0 0.2 0.2 {}
T {MRN, MRP: reset switch,
a few kOhm at mid-rail} 1330 -560 0 0 0.2 0.2 {}
T {route to the calibration
switches, estimate} 1535 -375 0 0 0.2 0.2 {}
T {replica of the output
device, 1/6 of MP} 320 160 0 0 0.2 0.2 {}
T {replica of MB2} 320 285 0 0 0.2 0.2 {}
T {0.5 uA for the
PMOS stack} 320 455 0 0 0.2 0.2 {}
T {0.5 uA for the NMOS stack} 500 55 0 0 0.2 0.2 {}
T {replica of MB1} 530 372 0 0 0.2 0.2 {}
T {MNR: replica of the output device, 1/6 of MN} 400 575 0 0 0.2 0.2 {}
T {MB2 off
without IB} -120 330 0 0 0.2 0.2 {}
T {sources off
without IB} 780 165 0 0 0.2 0.2 {}
T {MB1 off
without IB} 780 315 0 0 0.2 0.2 {}
T {eight in series,
0.3 uA pull-up} 1300 400 0 0 0.2 0.2 {}
T {MNK: two units, overcome the weak chain} 1150 985 0 0 0.2 0.2 {}
T {enable inverter} 1500 740 0 0 0.2 0.2 {}
N 160 -900 1100 -900 {lab=VDD}
N 40 -260 1520 -260 {lab=VSS}
N 220 -830 220 -900 {lab=VDD}
N 220 -800 200 -800 {lab=VDD}
N 200 -800 200 -900 {lab=VDD}
N 480 -830 480 -900 {lab=VDD}
N 480 -800 500 -800 {lab=VDD}
N 500 -800 500 -900 {lab=VDD}
N 260 -800 440 -800 {lab=D1}
N 260 -800 260 -740 {lab=D1}
N 260 -740 220 -740 {lab=D1}
N 220 -770 220 -560 {lab=D1}
N 480 -770 480 -560 {lab=GP}
N 220 -500 220 -460 {lab=TAIL}
N 480 -500 480 -460 {lab=TAIL}
N 220 -460 480 -460 {lab=TAIL}
N 300 -460 300 -390 {lab=TAIL}
N 220 -530 240 -530 {lab=VSS}
N 240 -530 240 -480 {lab=VSS}
N 480 -530 460 -530 {lab=VSS}
N 460 -530 460 -480 {lab=VSS}
N 520 -530 540 -530 {lab=VREF}
N 120 -530 180 -530 {lab=AMP_INN}
N 120 -590 120 -620 {lab=CALN}
N 0 -430 80 -430 {lab=IB}
N 80 -430 80 -390 {lab=IB}
N 120 -360 120 -400 {lab=IB}
N 120 -400 80 -400 {lab=IB}
N 120 -360 260 -360 {lab=IB}
N 80 -330 80 -260 {lab=VSS}
N 80 -360 60 -360 {lab=VSS}
N 60 -360 60 -260 {lab=VSS}
N 300 -330 300 -260 {lab=VSS}
N 300 -360 320 -360 {lab=VSS}
N 320 -360 320 -260 {lab=VSS}
N 480 -700 680 -700 {lab=GP}
N 680 -770 680 -640 {lab=GP}
N 680 -830 680 -900 {lab=VDD}
N 680 -800 700 -800 {lab=VDD}
N 700 -800 700 -900 {lab=VDD}
N 640 -800 620 -800 {lab=VBPH}
N 640 -610 620 -610 {lab=VBP}
N 680 -610 700 -610 {lab=VDD}
N 700 -610 700 -645 {lab=VDD}
N 900 -640 900 -660 {lab=GP}
N 680 -660 900 -660 {lab=GP}
N 900 -610 880 -610 {lab=VSS}
N 880 -610 880 -570 {lab=VSS}
N 940 -610 960 -610 {lab=VBN}
N 680 -580 680 -430 {lab=GN}
N 900 -580 900 -540 {lab=GN}
N 680 -540 1000 -540 {lab=GN}
N 1000 -540 1000 -400 {lab=GN}
N 1000 -400 1020 -400 {lab=GN}
N 640 -400 620 -400 {lab=IB}
N 680 -370 680 -260 {lab=VSS}
N 680 -400 700 -400 {lab=VSS}
N 700 -400 700 -260 {lab=VSS}
N 900 -770 900 -720 {lab=GP}
N 900 -830 900 -900 {lab=VDD}
N 900 -800 920 -800 {lab=VDD}
N 920 -800 920 -900 {lab=VDD}
N 860 -800 840 -800 {lab=EN}
N 900 -490 900 -540 {lab=GN}
N 900 -430 900 -260 {lab=VSS}
N 900 -460 920 -460 {lab=VSS}
N 920 -460 920 -260 {lab=VSS}
N 860 -460 840 -460 {lab=ENB}
N 680 -720 1000 -720 {lab=GP}
N 1000 -720 1030 -720 {lab=GP}
N 1000 -720 1000 -800 {lab=GP}
N 1000 -800 1020 -800 {lab=GP}
N 1030 -660 1060 -660 {lab=INTOUT}
N 1060 -770 1060 -430 {lab=INTOUT}
N 1060 -830 1060 -900 {lab=VDD}
N 1060 -800 1080 -800 {lab=VDD}
N 1080 -800 1080 -900 {lab=VDD}
N 1060 -370 1060 -260 {lab=VSS}
N 1060 -400 1080 -400 {lab=VSS}
N 1080 -400 1080 -260 {lab=VSS}
N 1060 -560 1580 -560 {lab=INTOUT}
N 1140 -500 1140 -260 {lab=VSS}
N 1180 -520 1180 -560 {lab=INTOUT}
N 1180 -460 1180 -420 {lab=CALN}
N 1180 -420 1600 -420 {lab=CALN}
N 1520 -360 1520 -260 {lab=VSS}
N 1320 -520 1320 -560 {lab=INTOUT}
N 1320 -460 1320 -420 {lab=CALN}
N 1280 -490 1260 -490 {lab=RST}
N 1320 -490 1340 -490 {lab=VSS}
N 1340 -490 1340 -440 {lab=VSS}
N 1440 -520 1440 -560 {lab=INTOUT}
N 1440 -460 1440 -420 {lab=CALN}
N 1400 -490 1380 -490 {lab=RST_B}
N 1440 -490 1460 -490 {lab=VDD}
N 1460 -490 1460 -440 {lab=VDD}
N 40 100 1240 100 {lab=VDD}
N 160 560 720 560 {lab=VSS}
N 220 150 220 100 {lab=VDD}
N 220 180 240 180 {lab=VDD}
N 240 180 240 100 {lab=VDD}
N 220 210 220 270 {lab=VBPH}
N 180 180 180 240 {lab=VBPH}
N 180 240 220 240 {lab=VBPH}
N 220 240 480 240 {lab=VBPH}
N 480 240 680 240 {lab=VBPH}
N 480 180 480 240 {lab=VBPH}
N 220 300 250 300 {lab=VDD}
N 220 330 220 440 {lab=VBP}
N 180 300 180 370 {lab=VBP}
N 180 370 220 370 {lab=VBP}
N 220 400 280 400 {lab=VBP}
N 180 470 160 470 {lab=IB}
N 220 500 220 560 {lab=VSS}
N 220 470 240 470 {lab=VSS}
N 240 470 240 560 {lab=VSS}
N 520 150 520 100 {lab=VDD}
N 520 180 540 180 {lab=VDD}
N 540 180 540 100 {lab=VDD}
N 520 210 520 300 {lab=VBN}
N 480 330 480 270 {lab=VBN}
N 480 270 520 270 {lab=VBN}
N 520 280 680 280 {lab=VBN}
N 520 330 550 330 {lab=VSS}
N 520 360 520 440 {lab=VBNL}
N 480 470 480 410 {lab=VBNL}
N 480 410 520 410 {lab=VBNL}
N 520 500 520 560 {lab=VSS}
N 520 470 540 470 {lab=VSS}
N 540 470 540 560 {lab=VSS}
N 60 270 60 100 {lab=VDD}
N 60 300 40 300 {lab=VDD}
N 40 300 40 100 {lab=VDD}
N 60 330 60 400 {lab=VBP}
N 60 400 220 400 {lab=VBP}
N 100 300 120 300 {lab=EN}
N 680 150 680 100 {lab=VDD}
N 680 180 700 180 {lab=VDD}
N 700 180 700 100 {lab=VDD}
N 680 210 680 240 {lab=VBPH}
N 640 180 620 180 {lab=EN}
N 680 280 680 300 {lab=VBN}
N 680 360 680 560 {lab=VSS}
N 680 330 700 330 {lab=VSS}
N 700 330 700 560 {lab=VSS}
N 640 330 620 330 {lab=ENB}
N 1200 150 1200 100 {lab=VDD}
N 1220 100 1220 740 {lab=VDD}
N 1200 180 1220 180 {lab=VDD}
N 1200 260 1220 260 {lab=VDD}
N 1200 340 1220 340 {lab=VDD}
N 1200 420 1220 420 {lab=VDD}
N 1200 500 1220 500 {lab=VDD}
N 1200 580 1220 580 {lab=VDD}
N 1200 660 1220 660 {lab=VDD}
N 1200 740 1220 740 {lab=VDD}
N 1140 160 1140 880 {lab=IB}
N 1140 180 1160 180 {lab=IB}
N 1140 260 1160 260 {lab=IB}
N 1140 340 1160 340 {lab=IB}
N 1140 420 1160 420 {lab=IB}
N 1140 500 1160 500 {lab=IB}
N 1140 580 1160 580 {lab=IB}
N 1140 660 1160 660 {lab=IB}
N 1140 740 1160 740 {lab=IB}
N 1140 880 1160 880 {lab=IB}
N 1200 210 1200 230 {lab=K1}
N 1200 290 1200 310 {lab=K2}
N 1200 370 1200 390 {lab=K3}
N 1200 450 1200 470 {lab=K4}
N 1200 530 1200 550 {lab=K5}
N 1200 610 1200 630 {lab=K6}
N 1200 690 1200 710 {lab=K7}
N 1200 770 1200 850 {lab=ENB}
N 1200 910 1200 960 {lab=VSS}
N 1200 880 1220 880 {lab=VSS}
N 1220 880 1220 960 {lab=VSS}
N 1180 960 1440 960 {lab=VSS}
N 1200 820 1360 820 {lab=ENB}
N 1360 760 1360 880 {lab=ENB}
N 1400 790 1400 850 {lab=EN}
N 1400 820 1480 820 {lab=EN}
N 1400 730 1400 700 {lab=VDD}
N 1400 760 1420 760 {lab=VDD}
N 1420 760 1420 700 {lab=VDD}
N 1420 700 1400 700 {lab=VDD}
N 1400 910 1400 960 {lab=VSS}
N 1400 880 1420 880 {lab=VSS}
N 1420 880 1420 960 {lab=VSS}
C {devices/iopin.sym} 160 -900 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -700 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} 1600 -420 0 0 {name=p4 lab=CALN}
C {devices/opin.sym} 1580 -560 0 0 {name=p5 lab=INTOUT}
C {devices/ipin.sym} 0 -430 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} 0 -760 0 0 {name=p7 lab=RST}
C {devices/ipin.sym} 0 -800 0 0 {name=p8 lab=RST_B}
C {devices/lab_pin.sym} 240 -480 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 460 -480 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 120 -620 0 0 {name=l4 lab=CALN}
C {devices/lab_wire.sym} 160 -530 0 0 {name=l5 lab=AMP_INN}
C {devices/lab_wire.sym} 220 -640 0 0 {name=l6 lab=D1}
C {devices/lab_wire.sym} 580 -700 0 0 {name=l7 lab=GP}
C {devices/lab_wire.sym} 300 -430 0 0 {name=l8 lab=TAIL}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l9 lab=VBPH}
C {devices/lab_pin.sym} 620 -610 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 700 -645 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 880 -570 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 960 -610 0 1 {name=l13 lab=VBN}
C {devices/lab_wire.sym} 830 -540 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 840 -800 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} 840 -460 0 0 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 1260 -490 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 1340 -440 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1380 -490 0 0 {name=l20 lab=RST_B}
C {devices/lab_pin.sym} 1460 -440 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 40 100 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 160 560 0 0 {name=l23 lab=VSS}
C {devices/lab_wire.sym} 300 240 0 0 {name=l24 lab=VBPH}
C {devices/lab_pin.sym} 250 300 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 1 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 160 470 0 0 {name=l27 lab=IB}
C {devices/lab_wire.sym} 600 280 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 550 330 0 1 {name=l29 lab=VSS}
C {devices/lab_wire.sym} 520 390 0 0 {name=l30 lab=VBNL}
C {devices/lab_pin.sym} 120 300 0 1 {name=l31 lab=EN}
C {devices/lab_pin.sym} 620 180 0 0 {name=l32 lab=EN}
C {devices/lab_pin.sym} 620 330 0 0 {name=l33 lab=ENB}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l34 lab=IB}
C {devices/lab_wire.sym} 1200 220 0 0 {name=l35 lab=K1}
C {devices/lab_wire.sym} 1200 300 0 0 {name=l36 lab=K2}
C {devices/lab_wire.sym} 1200 380 0 0 {name=l37 lab=K3}
C {devices/lab_wire.sym} 1200 460 0 0 {name=l38 lab=K4}
C {devices/lab_wire.sym} 1200 540 0 0 {name=l39 lab=K5}
C {devices/lab_wire.sym} 1200 620 0 0 {name=l40 lab=K6}
C {devices/lab_wire.sym} 1200 700 0 0 {name=l41 lab=K7}
C {devices/lab_wire.sym} 1280 820 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 1480 820 0 1 {name=l43 lab=EN}
C {devices/lab_pin.sym} 1400 700 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -800 0 1 {name=M3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -800 0 0 {name=M4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -530 0 0 {name=M1 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -530 0 1 {name=M2 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -360 0 0 {name=MT[7:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -360 0 1 {name=MNB[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 120 -560 0 0 {name=RLOOP W=0.5 L=1 model=res_generic_m1 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -800 0 0 {name=MPS[1:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -610 0 0 {name=MB2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -610 0 1 {name=MB1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -400 0 0 {name=MNS[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -800 0 0 {name=MOFFP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -460 0 0 {name=MOFFN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1030 -690 2 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -800 0 0 {name=MP[5:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -400 0 0 {name=MN[5:0] W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1140 -530 0 0 {name=CW_INTOUT m=1 value=50f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -490 0 0 {name=CINT model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -490 0 0 {name=MRN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -490 2 1 {name=MRP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1520 -390 0 0 {name=CW_CALN_ROUTE m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 180 0 0 {name=MPR W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=MB2R W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 470 0 0 {name=MNSP W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 180 0 0 {name=MPSN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 330 0 0 {name=MB1R W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 470 0 0 {name=MNR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 300 0 1 {name=MOFFP2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 180 0 0 {name=MOFFP3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 330 0 0 {name=MOFFN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 180 0 0 {name=MKP1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 260 0 0 {name=MKP2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 340 0 0 {name=MKP3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 420 0 0 {name=MKP4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 500 0 0 {name=MKP5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 580 0 0 {name=MKP6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 660 0 0 {name=MKP7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 740 0 0 {name=MKP8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 880 0 0 {name=MNK[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 760 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 880 0 0 {name=MIN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
