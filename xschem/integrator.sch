v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} 40 -980 0 0 0.4 0.4 {}
T {CLASS-AB OUTPUT} 520 -980 0 0 0.4 0.4 {}
T {FEEDBACK AND RESET} 960 -980 0 0 0.4 0.4 {}
T {CLASS-AB BIAS} 40 20 0 0 0.4 0.4 {}
T {ENABLE FROM IB} 900 20 0 0 0.4 0.4 {}
T {2 uA load,
Vsg near GP} 60 -860 0 0 0.2 0.2 {}
T {matched to M3} 420 -860 0 0 0.2 0.2 {}
T {gm/I 7 sets the UGF,
sigma(Vos) 1.5 mV} 40 -500 0 0 0.2 0.2 {}
T {matched to M1} 440 -500 0 0 0.2 0.2 {}
T {4 uA tail,
4 V/us slew} 320 -420 0 0 0.2 0.2 {}
T {two 0.5 uA units,
Vov 0.12 V} 20 -320 0 0 0.2 0.2 {}
T {metal strap,
loop probe point} 20 -610 0 0 0.2 0.2 {}
T {1 uA into the
class-AB control} 600 -870 0 0 0.2 0.2 {}
T {0.5 uA floating
control} 470 -660 0 0 0.2 0.2 {}
T {0.5 uA floating
control} 760 -650 0 0 0.2 0.2 {}
T {1 uA out of the
class-AB control} 600 -380 0 0 0.2 0.2 {}
T {4 uA idle, sources
over 20 uA} 910 -870 0 0 0.2 0.2 {}
T {4 uA idle, sinks
over 20 uA} 910 -400 0 0 0.2 0.2 {}
T {Miller, 1 pF} 770 -700 0 0 0.2 0.2 {}
T {MP off
without IB} 640 -760 0 0 0.2 0.2 {}
T {MN off
without IB} 740 -480 0 0 0.2 0.2 {}
T {6 pF, a 2 V ramp
at 1 uA} 930 -470 0 0 0.2 0.2 {}
T {reset switch, a few
kOhm at mid-rail} 1100 -620 0 0 0.2 0.2 {}
T {route to the
comparator, estimate} 900 -540 0 0 0.2 0.2 {}
T {route to the calibration
switches, estimate} 1080 -370 0 0 0.2 0.2 {}
T {replica of the output
device, 1/6 of MP} 230 130 0 0 0.2 0.2 {}
T {replica of MB2} 230 300 0 0 0.2 0.2 {}
T {0.5 uA for the
PMOS stack} 230 480 0 0 0.2 0.2 {}
T {0.5 uA for the
NMOS stack} 430 120 0 0 0.2 0.2 {}
T {replica of MB1} 430 340 0 0 0.2 0.2 {}
T {replica of the output
device, 1/6 of MN} 430 480 0 0 0.2 0.2 {}
T {MB2 off
without IB} 0 330 0 0 0.2 0.2 {}
T {sources off
without IB} 610 160 0 0 0.2 0.2 {}
T {MB1 off
without IB} 610 330 0 0 0.2 0.2 {}
T {eight in series,
0.3 uA pull-up} 1060 400 0 0 0.2 0.2 {}
T {two units, overcome
the weak chain} 1060 890 0 0 0.2 0.2 {}
T {enable inverter} 1260 780 0 0 0.2 0.2 {}
N 160 -900 920 -900 {lab=VDD}
N 40 -260 1100 -260 {lab=VSS}
N 220 -830 220 -900 {lab=VDD}
N 220 -800 200 -800 {lab=VDD}
N 200 -800 200 -900 {lab=VDD}
N 380 -830 380 -900 {lab=VDD}
N 380 -800 400 -800 {lab=VDD}
N 400 -800 400 -900 {lab=VDD}
N 260 -800 340 -800 {lab=D1}
N 260 -800 260 -740 {lab=D1}
N 260 -740 220 -740 {lab=D1}
N 220 -770 220 -560 {lab=D1}
N 380 -770 380 -560 {lab=GP}
N 220 -500 220 -460 {lab=TAIL}
N 380 -500 380 -460 {lab=TAIL}
N 220 -460 380 -460 {lab=TAIL}
N 300 -460 300 -390 {lab=TAIL}
N 220 -530 250 -530 {lab=VSS}
N 380 -530 350 -530 {lab=VSS}
N 420 -530 440 -530 {lab=VREF}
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
N 380 -700 580 -700 {lab=GP}
N 580 -770 580 -640 {lab=GP}
N 580 -830 580 -900 {lab=VDD}
N 580 -800 600 -800 {lab=VDD}
N 600 -800 600 -900 {lab=VDD}
N 540 -800 520 -800 {lab=VBPH}
N 540 -610 520 -610 {lab=VBP}
N 580 -610 600 -610 {lab=VDD}
N 720 -640 720 -660 {lab=GP}
N 580 -660 720 -660 {lab=GP}
N 720 -610 700 -610 {lab=VSS}
N 760 -610 780 -610 {lab=VBN}
N 580 -580 580 -430 {lab=GN}
N 720 -580 720 -540 {lab=GN}
N 580 -540 820 -540 {lab=GN}
N 820 -540 820 -400 {lab=GN}
N 820 -400 840 -400 {lab=GN}
N 540 -400 520 -400 {lab=IB}
N 580 -370 580 -260 {lab=VSS}
N 580 -400 600 -400 {lab=VSS}
N 600 -400 600 -260 {lab=VSS}
N 720 -770 720 -720 {lab=GP}
N 720 -830 720 -900 {lab=VDD}
N 720 -800 740 -800 {lab=VDD}
N 740 -800 740 -900 {lab=VDD}
N 680 -800 660 -800 {lab=EN}
N 720 -490 720 -540 {lab=GN}
N 720 -430 720 -260 {lab=VSS}
N 720 -460 740 -460 {lab=VSS}
N 740 -460 740 -260 {lab=VSS}
N 680 -460 660 -460 {lab=ENB}
N 580 -720 820 -720 {lab=GP}
N 820 -720 850 -720 {lab=GP}
N 820 -720 820 -800 {lab=GP}
N 820 -800 840 -800 {lab=GP}
N 850 -660 880 -660 {lab=INTOUT}
N 880 -770 880 -430 {lab=INTOUT}
N 880 -830 880 -900 {lab=VDD}
N 880 -800 900 -800 {lab=VDD}
N 900 -800 900 -900 {lab=VDD}
N 880 -370 880 -260 {lab=VSS}
N 880 -400 900 -400 {lab=VSS}
N 900 -400 900 -260 {lab=VSS}
N 880 -560 1400 -560 {lab=INTOUT}
N 960 -500 960 -260 {lab=VSS}
N 1000 -520 1000 -560 {lab=INTOUT}
N 1000 -460 1000 -420 {lab=CALN}
N 1000 -420 1300 -420 {lab=CALN}
N 1060 -360 1060 -260 {lab=VSS}
N 1140 -520 1140 -560 {lab=INTOUT}
N 1140 -460 1140 -420 {lab=CALN}
N 1100 -490 1080 -490 {lab=RST}
N 1140 -490 1160 -490 {lab=VSS}
N 1260 -520 1260 -560 {lab=INTOUT}
N 1260 -460 1260 -420 {lab=CALN}
N 1220 -490 1200 -490 {lab=RST_B}
N 1260 -490 1280 -490 {lab=VDD}
N 40 100 1060 100 {lab=VDD}
N 160 560 620 560 {lab=VSS}
N 220 150 220 100 {lab=VDD}
N 220 180 240 180 {lab=VDD}
N 240 180 240 100 {lab=VDD}
N 220 210 220 270 {lab=VBPH}
N 180 180 180 240 {lab=VBPH}
N 180 240 220 240 {lab=VBPH}
N 220 240 380 240 {lab=VBPH}
N 380 240 580 240 {lab=VBPH}
N 380 180 380 240 {lab=VBPH}
N 220 300 250 300 {lab=VDD}
N 220 330 220 440 {lab=VBP}
N 180 300 180 370 {lab=VBP}
N 180 370 220 370 {lab=VBP}
N 220 400 280 400 {lab=VBP}
N 180 470 160 470 {lab=IB}
N 220 500 220 560 {lab=VSS}
N 220 470 240 470 {lab=VSS}
N 240 470 240 560 {lab=VSS}
N 420 150 420 100 {lab=VDD}
N 420 180 440 180 {lab=VDD}
N 440 180 440 100 {lab=VDD}
N 420 210 420 300 {lab=VBN}
N 380 330 380 270 {lab=VBN}
N 380 270 420 270 {lab=VBN}
N 420 280 580 280 {lab=VBN}
N 420 330 450 330 {lab=VSS}
N 420 360 420 440 {lab=VBNL}
N 380 470 380 410 {lab=VBNL}
N 380 410 420 410 {lab=VBNL}
N 420 500 420 560 {lab=VSS}
N 420 470 440 470 {lab=VSS}
N 440 470 440 560 {lab=VSS}
N 60 270 60 100 {lab=VDD}
N 60 300 40 300 {lab=VDD}
N 40 300 40 100 {lab=VDD}
N 60 330 60 400 {lab=VBP}
N 60 400 220 400 {lab=VBP}
N 100 300 120 300 {lab=EN}
N 580 150 580 100 {lab=VDD}
N 580 180 600 180 {lab=VDD}
N 600 180 600 100 {lab=VDD}
N 580 210 580 240 {lab=VBPH}
N 540 180 520 180 {lab=EN}
N 580 280 580 300 {lab=VBN}
N 580 360 580 560 {lab=VSS}
N 580 330 600 330 {lab=VSS}
N 600 330 600 560 {lab=VSS}
N 540 330 520 330 {lab=ENB}
N 1020 150 1020 100 {lab=VDD}
N 1040 100 1040 740 {lab=VDD}
N 1020 180 1040 180 {lab=VDD}
N 1020 260 1040 260 {lab=VDD}
N 1020 340 1040 340 {lab=VDD}
N 1020 420 1040 420 {lab=VDD}
N 1020 500 1040 500 {lab=VDD}
N 1020 580 1040 580 {lab=VDD}
N 1020 660 1040 660 {lab=VDD}
N 1020 740 1040 740 {lab=VDD}
N 960 160 960 880 {lab=IB}
N 960 180 980 180 {lab=IB}
N 960 260 980 260 {lab=IB}
N 960 340 980 340 {lab=IB}
N 960 420 980 420 {lab=IB}
N 960 500 980 500 {lab=IB}
N 960 580 980 580 {lab=IB}
N 960 660 980 660 {lab=IB}
N 960 740 980 740 {lab=IB}
N 960 880 980 880 {lab=IB}
N 1020 210 1020 230 {lab=K1}
N 1020 290 1020 310 {lab=K2}
N 1020 370 1020 390 {lab=K3}
N 1020 450 1020 470 {lab=K4}
N 1020 530 1020 550 {lab=K5}
N 1020 610 1020 630 {lab=K6}
N 1020 690 1020 710 {lab=K7}
N 1020 770 1020 850 {lab=ENB}
N 1020 910 1020 960 {lab=VSS}
N 1020 880 1040 880 {lab=VSS}
N 1040 880 1040 960 {lab=VSS}
N 1000 960 1260 960 {lab=VSS}
N 1020 820 1180 820 {lab=ENB}
N 1180 760 1180 880 {lab=ENB}
N 1220 790 1220 850 {lab=EN}
N 1220 820 1300 820 {lab=EN}
N 1220 730 1220 700 {lab=VDD}
N 1220 760 1240 760 {lab=VDD}
N 1240 760 1240 700 {lab=VDD}
N 1240 700 1220 700 {lab=VDD}
N 1220 910 1220 960 {lab=VSS}
N 1220 880 1240 880 {lab=VSS}
N 1240 880 1240 960 {lab=VSS}
C {devices/iopin.sym} 160 -900 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -700 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} 1300 -420 0 0 {name=p4 lab=CALN}
C {devices/opin.sym} 1400 -560 0 0 {name=p5 lab=INTOUT}
C {devices/ipin.sym} 0 -430 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} 0 -760 0 0 {name=p7 lab=RST}
C {devices/ipin.sym} 0 -800 0 0 {name=p8 lab=RST_B}
C {devices/lab_pin.sym} 250 -530 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 350 -530 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 120 -620 0 0 {name=l4 lab=CALN}
C {devices/lab_wire.sym} 160 -530 0 0 {name=l5 lab=AMP_INN}
C {devices/lab_wire.sym} 220 -640 0 0 {name=l6 lab=D1}
C {devices/lab_wire.sym} 480 -700 0 0 {name=l7 lab=GP}
C {devices/lab_wire.sym} 300 -430 0 0 {name=l8 lab=TAIL}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l9 lab=VBPH}
C {devices/lab_pin.sym} 520 -610 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 600 -610 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 700 -610 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 780 -610 0 1 {name=l13 lab=VBN}
C {devices/lab_wire.sym} 650 -540 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 660 -800 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} 660 -460 0 0 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 1080 -490 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 1160 -490 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1200 -490 0 0 {name=l20 lab=RST_B}
C {devices/lab_pin.sym} 1280 -490 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 40 100 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 160 560 0 0 {name=l23 lab=VSS}
C {devices/lab_wire.sym} 300 240 0 0 {name=l24 lab=VBPH}
C {devices/lab_pin.sym} 250 300 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 1 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 160 470 0 0 {name=l27 lab=IB}
C {devices/lab_wire.sym} 500 280 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 450 330 0 1 {name=l29 lab=VSS}
C {devices/lab_wire.sym} 420 390 0 0 {name=l30 lab=VBNL}
C {devices/lab_pin.sym} 120 300 0 1 {name=l31 lab=EN}
C {devices/lab_pin.sym} 520 180 0 0 {name=l32 lab=EN}
C {devices/lab_pin.sym} 520 330 0 0 {name=l33 lab=ENB}
C {devices/lab_pin.sym} 960 160 0 0 {name=l34 lab=IB}
C {devices/lab_wire.sym} 1020 220 0 0 {name=l35 lab=K1}
C {devices/lab_wire.sym} 1020 300 0 0 {name=l36 lab=K2}
C {devices/lab_wire.sym} 1020 380 0 0 {name=l37 lab=K3}
C {devices/lab_wire.sym} 1020 460 0 0 {name=l38 lab=K4}
C {devices/lab_wire.sym} 1020 540 0 0 {name=l39 lab=K5}
C {devices/lab_wire.sym} 1020 620 0 0 {name=l40 lab=K6}
C {devices/lab_wire.sym} 1020 700 0 0 {name=l41 lab=K7}
C {devices/lab_wire.sym} 1100 820 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 1300 820 0 1 {name=l43 lab=EN}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1000 960 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -800 0 1 {name=M3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -800 0 0 {name=M4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -530 0 0 {name=M1 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -530 0 1 {name=M2 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -360 0 0 {name=MT[7:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -360 0 1 {name=MNB[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 120 -560 0 0 {name=RLOOP W=0.5 L=1 model=res_generic_m1 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -800 0 0 {name=MPS[1:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -610 0 0 {name=MB2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -610 0 1 {name=MB1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -400 0 0 {name=MNS[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -800 0 0 {name=MOFFP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -460 0 0 {name=MOFFN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -690 2 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -800 0 0 {name=MP[5:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -400 0 0 {name=MN[5:0] W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 960 -530 0 0 {name=CW_INTOUT m=1 value=50f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -490 0 0 {name=CINT model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -490 0 0 {name=MRN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -490 2 1 {name=MRP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1060 -390 0 0 {name=CW_CALN_ROUTE m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 180 0 0 {name=MPR W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=MB2R W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 470 0 0 {name=MNSP W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 180 0 0 {name=MPSN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 330 0 0 {name=MB1R W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 470 0 0 {name=MNR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 300 0 1 {name=MOFFP2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 180 0 0 {name=MOFFP3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 330 0 0 {name=MOFFN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 180 0 0 {name=MKP1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 260 0 0 {name=MKP2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 340 0 0 {name=MKP3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 420 0 0 {name=MKP4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 500 0 0 {name=MKP5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 580 0 0 {name=MKP6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 660 0 0 {name=MKP7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 740 0 0 {name=MKP8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 880 0 0 {name=MNK[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 760 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 880 0 0 {name=MIN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
