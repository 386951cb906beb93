v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 V INPUT STAGE} -560 -760 0 0 0.4 0.4 {}
T {1.8 V SECOND STAGE} 40 -760 0 0 0.4 0.4 {}
T {OUTPUT GATE} 440 -760 0 0 0.4 0.4 {}
T {ENABLE} 920 -420 0 0 0.4 0.4 {}
T {gm/I 17 for speed,
sigma(Vos) 2 mV,
own well} -520 -370 0 0 0.2 0.2 {}
T {matched to MPA} -170 -440 0 0 0.2 0.2 {}
T {2 uA tail, four units} -420 -590 0 0 0.2 0.2 {}
T {0.5 uA tail reference} -60 -580 0 0 0.2 0.2 {}
T {1 uA mirror diode} -560 -250 0 0 0.2 0.2 {}
T {matched to MNA} -190 -260 0 0 0.2 0.2 {}
T {two units of 0.5 uA} -560 -60 0 0 0.2 0.2 {}
T {0.5 uA for the tail
reference} -60 -60 0 0 0.2 0.2 {}
T {1 uA at balance,
sized as MNA} 110 -110 0 0 0.2 0.2 {}
T {1 uA load, twice MPD} 110 -420 0 0 0.2 0.2 {}
T {0.5 uA load reference} 280 -420 0 0 0.2 0.2 {}
T {load off when
disabled} 380 -390 0 0 0.2 0.2 {}
T {enable, every terminal
under 1.8 V} 280 -220 0 0 0.2 0.2 {}
T {0.5 uA for the load
reference} 290 -70 0 0 0.2 0.2 {}
T {holds X low
when disabled} 60 -300 0 0 0.2 0.2 {}
T {long channel limits
the current near trip} 520 -430 0 0 0.2 0.2 {}
T {NAND enable leg} 640 -380 0 0 0.2 0.2 {}
T {as MGP1} 530 -290 0 0 0.2 0.2 {}
T {NAND enable leg} 530 -170 0 0 0.2 0.2 {}
T {long, one buf_1 input
is a light load} 810 -430 0 0 0.2 0.2 {}
T {as MOP} 810 -130 0 0 0.2 0.2 {}
T {route to the synchroniser,
estimate} 860 -200 0 0 0.2 0.2 {}
T {enable inverter} 1030 -330 0 0 0.2 0.2 {}
N -560 -660 -160 -660 {lab=INP}
N -160 -660 -160 -400 {lab=INP}
N -160 -400 -180 -400 {lab=INP}
N -560 -400 -420 -400 {lab=INN}
N -380 -460 -220 -460 {lab=TAIL}
N -380 -460 -380 -430 {lab=TAIL}
N -220 -460 -220 -430 {lab=TAIL}
N -380 -400 -350 -400 {lab=TAIL}
N -350 -400 -350 -460 {lab=TAIL}
N -220 -400 -250 -400 {lab=TAIL}
N -250 -400 -250 -460 {lab=TAIL}
N -300 -510 -300 -460 {lab=TAIL}
N -300 -570 -300 -600 {lab=VDD}
N -300 -540 -330 -540 {lab=VDD}
N -330 -540 -330 -600 {lab=VDD}
N -330 -600 -300 -600 {lab=VDD}
N -260 -540 -140 -540 {lab=PBIAS}
N -140 -540 -140 -490 {lab=PBIAS}
N -140 -490 -100 -490 {lab=PBIAS}
N -100 -570 -100 -600 {lab=VDD}
N -100 -540 -70 -540 {lab=VDD}
N -70 -540 -70 -600 {lab=VDD}
N -70 -600 -100 -600 {lab=VDD}
N -100 -510 -100 -110 {lab=PBIAS}
N -380 -370 -380 -270 {lab=DA}
N -340 -240 -340 -300 {lab=DA}
N -340 -300 -380 -300 {lab=DA}
N -340 -240 -260 -240 {lab=DA}
N -220 -370 -220 -270 {lab=O1}
N -380 -210 -380 -180 {lab=VSS}
N -380 -240 -400 -240 {lab=VSS}
N -400 -240 -400 -180 {lab=VSS}
N -400 -180 -380 -180 {lab=VSS}
N -220 -210 -220 -180 {lab=VSS}
N -220 -240 -200 -240 {lab=VSS}
N -200 -240 -200 -180 {lab=VSS}
N -200 -180 -220 -180 {lab=VSS}
N -560 -160 -460 -160 {lab=IB}
N -460 -160 -460 -110 {lab=IB}
N -500 -80 -500 -130 {lab=IB}
N -500 -130 -460 -130 {lab=IB}
N -460 -140 -140 -140 {lab=IB}
N -140 -140 -140 -80 {lab=IB}
N -460 -50 -460 0 {lab=VSS}
N -460 -80 -440 -80 {lab=VSS}
N -440 -80 -440 0 {lab=VSS}
N -100 -50 -100 0 {lab=VSS}
N -100 -80 -80 -80 {lab=VSS}
N -80 -80 -80 0 {lab=VSS}
N -560 0 880 0 {lab=VSS}
N -220 -320 40 -320 {lab=O1}
N 40 -320 40 -120 {lab=O1}
N 80 -90 80 0 {lab=VSS}
N 80 -120 100 -120 {lab=VSS}
N 100 -120 100 0 {lab=VSS}
N 80 -370 80 -150 {lab=X}
N 120 -400 220 -400 {lab=VBP18}
N 220 -400 220 -340 {lab=VBP18}
N 220 -340 260 -340 {lab=VBP18}
N 260 -370 260 -230 {lab=VBP18}
N 260 -170 260 -110 {lab=N18}
N 220 -80 200 -80 {lab=IB}
N 260 -50 260 0 {lab=VSS}
N 260 -80 280 -80 {lab=VSS}
N 280 -80 280 0 {lab=VSS}
N 260 -200 280 -200 {lab=VSS}
N 280 -200 280 -80 {lab=VSS}
N 220 -200 200 -200 {lab=EN18}
N 360 -370 360 -350 {lab=VBP18}
N 260 -350 360 -350 {lab=VBP18}
N 320 -400 300 -400 {lab=EN18}
N 60 -460 880 -460 {lab=VDD18}
N 80 -430 80 -460 {lab=VDD18}
N 80 -400 60 -400 {lab=VDD18}
N 60 -400 60 -460 {lab=VDD18}
N 260 -430 260 -460 {lab=VDD18}
N 260 -400 280 -400 {lab=VDD18}
N 280 -400 280 -460 {lab=VDD18}
N 360 -430 360 -460 {lab=VDD18}
N 360 -400 380 -400 {lab=VDD18}
N 380 -400 380 -460 {lab=VDD18}
N 140 -270 140 -330 {lab=X}
N 80 -330 460 -330 {lab=X}
N 180 -240 200 -240 {lab=EN18_B}
N 140 -210 140 -180 {lab=VSS}
N 140 -240 120 -240 {lab=VSS}
N 120 -240 120 -180 {lab=VSS}
N 120 -180 140 -180 {lab=VSS}
N 460 -400 460 -270 {lab=X}
N 500 -430 500 -460 {lab=VDD18}
N 500 -400 520 -400 {lab=VDD18}
N 520 -400 520 -460 {lab=VDD18}
N 600 -430 600 -460 {lab=VDD18}
N 600 -400 580 -400 {lab=VDD18}
N 580 -400 580 -460 {lab=VDD18}
N 500 -370 500 -340 {lab=Y}
N 600 -370 600 -340 {lab=Y}
N 500 -340 600 -340 {lab=Y}
N 500 -340 500 -300 {lab=Y}
N 640 -400 660 -400 {lab=EN18}
N 500 -240 500 -180 {lab=YS}
N 460 -150 440 -150 {lab=EN18}
N 500 -120 500 0 {lab=VSS}
N 500 -270 520 -270 {lab=VSS}
N 520 -270 520 0 {lab=VSS}
N 500 -150 520 -150 {lab=VSS}
N 600 -340 740 -340 {lab=Y}
N 740 -400 740 -150 {lab=Y}
N 780 -430 780 -460 {lab=VDD18}
N 780 -400 800 -400 {lab=VDD18}
N 800 -400 800 -460 {lab=VDD18}
N 780 -370 780 -180 {lab=OUT}
N 780 -280 880 -280 {lab=OUT}
N 780 -230 840 -230 {lab=OUT}
N 840 -170 840 0 {lab=VSS}
N 780 -120 780 0 {lab=VSS}
N 780 -150 800 -150 {lab=VSS}
N 800 -150 800 0 {lab=VSS}
N 960 -300 960 -180 {lab=EN18}
N 920 -240 960 -240 {lab=EN18}
N 1000 -270 1000 -210 {lab=EN18_B}
N 1000 -240 1060 -240 {lab=EN18_B}
N 1000 -330 1000 -360 {lab=VDD18}
N 1000 -300 1020 -300 {lab=VDD18}
N 1020 -300 1020 -360 {lab=VDD18}
N 1020 -360 1000 -360 {lab=VDD18}
N 1000 -150 1000 -120 {lab=VSS}
N 1000 -180 1020 -180 {lab=VSS}
N 1020 -180 1020 -120 {lab=VSS}
N 1020 -120 1000 -120 {lab=VSS}
C {devices/iopin.sym} -560 -580 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -460 0 1 {name=p2 lab=VDD18}
C {devices/iopin.sym} -560 0 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} -560 -660 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -560 -400 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -560 -160 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -560 -540 0 0 {name=p7 lab=EN18}
C {devices/opin.sym} 880 -280 0 0 {name=p8 lab=OUT}
C {devices/lab_pin.sym} -300 -600 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 -600 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l6 lab=EN18}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l7 lab=EN18}
C {devices/lab_pin.sym} 200 -240 0 1 {name=l8 lab=EN18_B}
C {devices/lab_pin.sym} 140 -180 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l10 lab=EN18}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l11 lab=EN18}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l12 lab=EN18}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l13 lab=EN18_B}
C {devices/lab_pin.sym} 1000 -360 0 0 {name=l14 lab=VDD18}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l15 lab=VSS}
C {devices/lab_wire.sym} -300 -460 0 0 {name=l16 lab=TAIL}
C {devices/lab_wire.sym} -100 -300 0 0 {name=l17 lab=PBIAS}
C {devices/lab_wire.sym} -380 -330 0 0 {name=l18 lab=DA}
C {devices/lab_wire.sym} -60 -320 0 0 {name=l19 lab=O1}
C {devices/lab_wire.sym} 80 -200 0 0 {name=l20 lab=X}
C {devices/lab_wire.sym} 260 -280 0 0 {name=l21 lab=VBP18}
C {devices/lab_wire.sym} 260 -140 0 0 {name=l22 lab=N18}
C {devices/lab_wire.sym} 550 -340 0 0 {name=l23 lab=Y}
C {devices/lab_wire.sym} 500 -210 0 0 {name=l24 lab=YS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -400 0 0 {name=MPA W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 1 {name=MPO W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -280 -540 0 1 {name=MPT[3:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -120 -540 0 0 {name=MPB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -360 -240 0 1 {name=MNA W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -240 -240 0 0 {name=MNO W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -80 0 0 {name=MNB[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -120 -80 0 0 {name=MNPB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -120 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 1 {name=MPL[1:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=MPD W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MEN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -80 0 0 {name=MN18B W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -240 0 1 {name=MXD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=MGP1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 1 {name=MGP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -270 0 0 {name=MGN1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -150 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -400 0 0 {name=MOP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -150 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 840 -200 0 0 {name=CW_OUT m=1 value=20f}
C {sky130_fd_pr/pfet_01v8.sym} 980 -300 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
