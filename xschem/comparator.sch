v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 V INPUT STAGE} -560 -760 0 0 0.4 0.4 {}
T {1.8 V SECOND STAGE} 140 -760 0 0 0.4 0.4 {}
T {OUTPUT GATE} 640 -760 0 0 0.4 0.4 {}
T {ENABLE} 1340 -420 0 0 0.4 0.4 {}
T {MPA and MPO: gm/I 17 for speed,
sigma(Vos) 2 mV, each in
its own well} -560 -385 0 0 0.2 0.2 {}
T {2 uA tail,
four units} -400 -565 0 0 0.2 0.2 {}
T {0.5 uA tail
reference} 100 -565 0 0 0.2 0.2 {}
T {MNA: 1 uA mirror
diode, MNO matched} -560 -215 0 0 0.2 0.2 {}
T {two units of 0.5 uA} -360 -100 0 0 0.2 0.2 {}
T {0.5 uA for the
tail reference} 30 -45 0 0 0.2 0.2 {}
T {1 uA at balance,
sized as MNA} 30 -215 0 0 0.2 0.2 {}
T {1 uA load,
twice MPD} 60 -525 0 0 0.2 0.2 {}
T {0.5 uA load
reference} 260 -525 0 0 0.2 0.2 {}
T {load off when
disabled} 460 -525 0 0 0.2 0.2 {}
T {enable, every
terminal under
1.8 V} 460 -220 0 0 0.2 0.2 {}
T {0.5 uA for the
load reference} 460 -95 0 0 0.2 0.2 {}
T {holds X low
when disabled} 265 -305 0 0 0.2 0.2 {}
T {long channel limits
the current near trip} 660 -525 0 0 0.2 0.2 {}
T {NAND enable leg} 860 -525 0 0 0.2 0.2 {}
T {as MGP1} 800 -285 0 0 0.2 0.2 {}
T {NAND enable leg} 800 -165 0 0 0.2 0.2 {}
T {long, one buf_1 input
is a light load} 1040 -525 0 0 0.2 0.2 {}
T {as MOP} 1180 -140 0 0 0.2 0.2 {}
T {route to the
synchroniser,
estimate} 1160 -225 0 0 0.2 0.2 {}
T {enable inverter} 1520 -325 0 0 0.2 0.2 {}
N -560 -660 -60 -660 {lab=INP}
N -60 -660 -60 -400 {lab=INP}
N -60 -400 -80 -400 {lab=INP}
N -560 -400 -420 -400 {lab=INN}
N -380 -460 -120 -460 {lab=TAIL}
N -380 -460 -380 -430 {lab=TAIL}
N -120 -460 -120 -430 {lab=TAIL}
N -380 -400 -350 -400 {lab=TAIL}
N -350 -400 -350 -460 {lab=TAIL}
N -120 -400 -150 -400 {lab=TAIL}
N -150 -400 -150 -460 {lab=TAIL}
N -200 -510 -200 -460 {lab=TAIL}
N -200 -570 -200 -600 {lab=VDD}
N -200 -540 -230 -540 {lab=VDD}
N -230 -540 -230 -600 {lab=VDD}
N -230 -600 -200 -600 {lab=VDD}
N -160 -540 -40 -540 {lab=PBIAS}
N -40 -540 -40 -490 {lab=PBIAS}
N -40 -490 0 -490 {lab=PBIAS}
N 0 -570 0 -600 {lab=VDD}
N 0 -540 30 -540 {lab=VDD}
N 30 -540 30 -600 {lab=VDD}
N 30 -600 0 -600 {lab=VDD}
N 0 -510 0 -110 {lab=PBIAS}
N -380 -370 -380 -270 {lab=DA}
N -340 -240 -340 -300 {lab=DA}
N -340 -300 -380 -300 {lab=DA}
N -340 -240 -160 -240 {lab=DA}
N -120 -370 -120 -270 {lab=O1}
N -380 -210 -380 -180 {lab=VSS}
N -380 -240 -400 -240 {lab=VSS}
N -400 -240 -400 -180 {lab=VSS}
N -400 -180 -380 -180 {lab=VSS}
N -120 -210 -120 -180 {lab=VSS}
N -120 -240 -100 -240 {lab=VSS}
N -100 -240 -100 -180 {lab=VSS}
N -100 -180 -120 -180 {lab=VSS}
N -560 -160 -460 -160 {lab=IB}
N -460 -160 -460 -110 {lab=IB}
N -500 -80 -500 -130 {lab=IB}
N -500 -130 -460 -130 {lab=IB}
N -460 -140 -40 -140 {lab=IB}
N -40 -140 -40 -80 {lab=IB}
N -460 -50 -460 0 {lab=VSS}
N -460 -80 -440 -80 {lab=VSS}
N -440 -80 -440 0 {lab=VSS}
N 0 -50 0 0 {lab=VSS}
N 0 -80 20 -80 {lab=VSS}
N 20 -80 20 0 {lab=VSS}
N -560 0 1180 0 {lab=VSS}
N -120 -320 140 -320 {lab=O1}
N 140 -320 140 -120 {lab=O1}
N 180 -90 180 0 {lab=VSS}
N 180 -120 200 -120 {lab=VSS}
N 200 -120 200 0 {lab=VSS}
N 180 -370 180 -150 {lab=X}
N 220 -400 320 -400 {lab=VBP18}
N 320 -400 320 -340 {lab=VBP18}
N 320 -340 360 -340 {lab=VBP18}
N 360 -370 360 -230 {lab=VBP18}
N 360 -170 360 -110 {lab=N18}
N 320 -80 300 -80 {lab=IB}
N 360 -50 360 0 {lab=VSS}
N 360 -80 380 -80 {lab=VSS}
N 380 -80 380 0 {lab=VSS}
N 360 -200 380 -200 {lab=VSS}
N 380 -200 380 -80 {lab=VSS}
N 320 -200 300 -200 {lab=EN18}
N 560 -370 560 -350 {lab=VBP18}
N 360 -350 560 -350 {lab=VBP18}
N 520 -400 500 -400 {lab=EN18}
N 160 -460 1180 -460 {lab=VDD18}
N 180 -430 180 -460 {lab=VDD18}
N 180 -400 160 -400 {lab=VDD18}
N 160 -400 160 -460 {lab=VDD18}
N 360 -430 360 -460 {lab=VDD18}
N 360 -400 380 -400 {lab=VDD18}
N 380 -400 380 -460 {lab=VDD18}
N 560 -430 560 -460 {lab=VDD18}
N 560 -400 580 -400 {lab=VDD18}
N 580 -400 580 -460 {lab=VDD18}
N 240 -270 240 -330 {lab=X}
N 180 -330 660 -330 {lab=X}
N 280 -240 300 -240 {lab=EN18_B}
N 240 -210 240 -180 {lab=VSS}
N 240 -240 220 -240 {lab=VSS}
N 220 -240 220 -180 {lab=VSS}
N 220 -180 240 -180 {lab=VSS}
N 660 -400 660 -270 {lab=X}
N 700 -430 700 -460 {lab=VDD18}
N 700 -400 720 -400 {lab=VDD18}
N 720 -400 720 -460 {lab=VDD18}
N 900 -430 900 -460 {lab=VDD18}
N 900 -400 880 -400 {lab=VDD18}
N 880 -400 880 -460 {lab=VDD18}
N 700 -370 700 -340 {lab=Y}
N 900 -370 900 -340 {lab=Y}
N 700 -340 900 -340 {lab=Y}
N 700 -340 700 -300 {lab=Y}
N 940 -400 960 -400 {lab=EN18}
N 700 -240 700 -180 {lab=YS}
N 660 -150 640 -150 {lab=EN18}
N 700 -120 700 0 {lab=VSS}
N 700 -270 720 -270 {lab=VSS}
N 720 -270 720 0 {lab=VSS}
N 700 -150 720 -150 {lab=VSS}
N 900 -340 1040 -340 {lab=Y}
N 1040 -400 1040 -150 {lab=Y}
N 1080 -430 1080 -460 {lab=VDD18}
N 1080 -400 1100 -400 {lab=VDD18}
N 1100 -400 1100 -460 {lab=VDD18}
N 1080 -370 1080 -180 {lab=OUT}
N 1080 -280 1180 -280 {lab=OUT}
N 1080 -230 1140 -230 {lab=OUT}
N 1140 -170 1140 0 {lab=VSS}
N 1080 -120 1080 0 {lab=VSS}
N 1080 -150 1100 -150 {lab=VSS}
N 1100 -150 1100 0 {lab=VSS}
N 1380 -300 1380 -180 {lab=EN18}
N 1340 -240 1380 -240 {lab=EN18}
N 1420 -270 1420 -210 {lab=EN18_B}
N 1420 -240 1480 -240 {lab=EN18_B}
N 1420 -330 1420 -360 {lab=VDD18}
N 1420 -300 1440 -300 {lab=VDD18}
N 1440 -300 1440 -360 {lab=VDD18}
N 1440 -360 1420 -360 {lab=VDD18}
N 1420 -150 1420 -120 {lab=VSS}
N 1420 -180 1440 -180 {lab=VSS}
N 1440 -180 1440 -120 {lab=VSS}
N 1440 -120 1420 -120 {lab=VSS}
C {devices/iopin.sym} -560 -580 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 -460 0 1 {name=p2 lab=VDD18}
C {devices/iopin.sym} -560 0 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} -560 -660 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -560 -400 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -560 -160 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -560 -540 0 0 {name=p7 lab=EN18}
C {devices/opin.sym} 1180 -280 0 0 {name=p8 lab=OUT}
C {devices/lab_pin.sym} -200 -600 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -600 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l6 lab=EN18}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l7 lab=EN18}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l8 lab=EN18_B}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l10 lab=EN18}
C {devices/lab_pin.sym} 640 -150 0 0 {name=l11 lab=EN18}
C {devices/lab_pin.sym} 1340 -240 0 0 {name=l12 lab=EN18}
C {devices/lab_pin.sym} 1480 -240 0 1 {name=l13 lab=EN18_B}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l14 lab=VDD18}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l15 lab=VSS}
C {devices/lab_wire.sym} -200 -460 0 0 {name=l16 lab=TAIL}
C {devices/lab_wire.sym} 0 -300 0 0 {name=l17 lab=PBIAS}
C {devices/lab_wire.sym} -380 -330 0 0 {name=l18 lab=DA}
C {devices/lab_wire.sym} 40 -320 0 0 {name=l19 lab=O1}
C {devices/lab_wire.sym} 180 -200 0 0 {name=l20 lab=X}
C {devices/lab_wire.sym} 360 -280 0 0 {name=l21 lab=VBP18}
C {devices/lab_wire.sym} 360 -140 0 0 {name=l22 lab=N18}
C {devices/lab_wire.sym} 850 -340 0 0 {name=l23 lab=Y}
C {devices/lab_wire.sym} 700 -210 0 0 {name=l24 lab=YS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -400 0 0 {name=MPA W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -400 0 1 {name=MPO W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -180 -540 0 1 {name=MPT[3:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -540 0 0 {name=MPB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -360 -240 0 1 {name=MNA W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -240 0 0 {name=MNO W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -80 0 0 {name=MNB[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -80 0 0 {name=MNPB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -120 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 1 {name=MPL[1:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MPD W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -400 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -200 0 0 {name=MEN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -80 0 0 {name=MN18B W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -240 0 1 {name=MXD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -400 0 0 {name=MGP1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -400 0 1 {name=MGP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -270 0 0 {name=MGN1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -150 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -400 0 0 {name=MOP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -150 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1140 -200 0 0 {name=CW_OUT m=1 value=20f}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
