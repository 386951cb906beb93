v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} -420 -460 0 0 0.4 0.4 {}
T {CROSS-COUPLED LATCH} -20 -460 0 0 0.4 0.4 {}
T {OUTPUT DRIVERS} 700 -460 0 0 0.4 0.4 {}
T {HOLD-OFF WITHOUT VDD18} 1160 -460 0 0 0.4 0.4 {}
T {long channel
for low leakage} -185 -260 0 0 0.2 0.2 {}
T {as M1} -185 -135 0 0 0.2 0.2 {}
T {weak pull-up,
loses to M3} 115 -345 0 0 0.2 0.2 {}
T {weak pull-up,
loses to M4
and M7} 355 -345 0 0 0.2 0.2 {}
T {overturns M5
with 1.71 V on
its gate, ss} 115 -105 0 0 0.2 0.2 {}
T {as M3,
against M6} 355 -100 0 0 0.2 0.2 {}
T {wide, overturns
M6 with 1 V
on HOLD} 440 -45 0 0 0.2 0.2 {}
T {50 fF keeps B low
while VDD ramps} 250 20 0 0 0.2 0.2 {}
T {0.5 pF in a
few ns, sized
against M9} 835 -345 0 0 0.2 0.2 {}
T {paired with M8} 835 -100 0 0 0.2 0.2 {}
T {0.5 pF in a
few ns, sized
against M11} 1095 -345 0 0 0.2 0.2 {}
T {paired with
M10} 1095 -100 0 0 0.2 0.2 {}
T {route, about
150 um} 815 -165 0 0 0.2 0.2 {}
T {route, about
150 um} 1075 -165 0 0 0.2 0.2 {}
T {diode, charges
PEAK} 1335 -325 0 0 0.2 0.2 {}
T {on once VDD18
sits 0.9 V
under PEAK} 1335 -195 0 0 0.2 0.2 {}
T {weak, M13 wins
in a dip} 1335 -100 0 0 0.2 0.2 {}
T {130 fF holds
PEAK through
a dip} 1440 -215 0 0 0.2 0.2 {}
N -420 -400 1020 -400 {lab=VDD}
N -420 0 1420 0 {lab=VSS}
N -420 -300 -260 -300 {lab=VDD18}
N -420 -180 -320 -180 {lab=IN}
N -320 -240 -320 -120 {lab=IN}
N -320 -120 -320 -80 {lab=IN}
N -320 -80 -20 -80 {lab=IN}
N -280 -270 -280 -300 {lab=VDD18}
N -280 -240 -260 -240 {lab=VDD18}
N -260 -240 -260 -300 {lab=VDD18}
N -280 -210 -280 -150 {lab=IN_B}
N -280 -150 200 -150 {lab=IN_B}
N 200 -150 200 -80 {lab=IN_B}
N 200 -80 220 -80 {lab=IN_B}
N -280 -90 -280 0 {lab=VSS}
N -280 -120 -260 -120 {lab=VSS}
N -260 -120 -260 0 {lab=VSS}
N 20 -350 20 -400 {lab=VDD}
N 20 -320 40 -320 {lab=VDD}
N 40 -320 40 -400 {lab=VDD}
N 260 -350 260 -400 {lab=VDD}
N 260 -320 280 -320 {lab=VDD}
N 280 -320 280 -400 {lab=VDD}
N 20 -290 20 -110 {lab=A}
N 260 -290 260 -110 {lab=B}
N -20 -320 -20 -260 {lab=B}
N -20 -260 260 -260 {lab=B}
N 220 -320 220 -230 {lab=A}
N 220 -230 20 -230 {lab=A}
N 20 -50 20 0 {lab=VSS}
N 20 -80 40 -80 {lab=VSS}
N 40 -80 40 0 {lab=VSS}
N 260 -50 260 0 {lab=VSS}
N 260 -80 280 -80 {lab=VSS}
N 280 -80 280 0 {lab=VSS}
N 580 -110 580 -150 {lab=B}
N 580 -150 260 -150 {lab=B}
N 310 -70 310 -150 {lab=B}
N 310 -10 310 0 {lab=VSS}
N 580 -50 580 0 {lab=VSS}
N 580 -80 560 -80 {lab=VSS}
N 560 -80 560 0 {lab=VSS}
N 620 -80 640 -80 {lab=HOLD}
N 20 -200 700 -200 {lab=A}
N 700 -320 700 -80 {lab=A}
N 740 -350 740 -400 {lab=VDD}
N 740 -320 760 -320 {lab=VDD}
N 760 -320 760 -400 {lab=VDD}
N 740 -290 740 -110 {lab=OUT}
N 740 -50 740 0 {lab=VSS}
N 740 -80 760 -80 {lab=VSS}
N 760 -80 760 0 {lab=VSS}
N 740 -200 840 -200 {lab=OUT}
N 740 -170 800 -170 {lab=OUT}
N 800 -110 800 0 {lab=VSS}
N 260 -240 960 -240 {lab=B}
N 960 -320 960 -80 {lab=B}
N 1000 -350 1000 -400 {lab=VDD}
N 1000 -320 1020 -320 {lab=VDD}
N 1020 -320 1020 -400 {lab=VDD}
N 1000 -290 1000 -110 {lab=OUT_B}
N 1000 -50 1000 0 {lab=VSS}
N 1000 -80 1020 -80 {lab=VSS}
N 1020 -80 1020 0 {lab=VSS}
N 1000 -200 1100 -200 {lab=OUT_B}
N 1000 -170 1060 -170 {lab=OUT_B}
N 1060 -110 1060 0 {lab=VSS}
N 1240 -330 1240 -360 {lab=VDD18}
N 1200 -360 1240 -360 {lab=VDD18}
N 1200 -360 1200 -300 {lab=VDD18}
N 1200 -300 1200 -170 {lab=VDD18}
N 1200 -170 1200 -80 {lab=VDD18}
N 1240 -300 1250 -300 {lab=VSS}
N 1250 -300 1250 -255 {lab=VSS}
N 1240 -270 1240 -200 {lab=PEAK}
N 1240 -170 1260 -170 {lab=PEAK}
N 1260 -170 1260 -230 {lab=PEAK}
N 1240 -230 1260 -230 {lab=PEAK}
N 1260 -230 1420 -230 {lab=PEAK}
N 1420 -170 1420 0 {lab=VSS}
N 1240 -140 1240 -110 {lab=HOLD}
N 1240 -140 1400 -140 {lab=HOLD}
N 1240 -50 1240 0 {lab=VSS}
N 1240 -80 1260 -80 {lab=VSS}
N 1260 -80 1260 0 {lab=VSS}
C {devices/iopin.sym} -420 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -300 0 1 {name=p2 lab=VDD18}
C {devices/iopin.sym} -420 0 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} -420 -180 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 840 -200 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} 1100 -200 0 0 {name=p6 lab=OUT_B}
C {devices/lab_wire.sym} -100 -150 0 0 {name=l1 lab=IN_B}
C {devices/lab_wire.sym} 20 -140 3 1 {name=l2 lab=A}
C {devices/lab_wire.sym} 260 -140 3 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l4 lab=HOLD}
C {devices/lab_pin.sym} 1240 -360 0 1 {name=l5 lab=VDD18}
C {devices/lab_pin.sym} 1250 -255 0 1 {name=l6 lab=VSS}
C {devices/lab_wire.sym} 1390 -230 0 0 {name=l7 lab=PEAK}
C {devices/lab_pin.sym} 1400 -140 0 1 {name=l8 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -240 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -120 0 0 {name=M2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -80 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -320 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -320 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -80 0 1 {name=M7 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 310 -40 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -320 0 0 {name=M8 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -80 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 800 -140 0 0 {name=CW1 m=1 value=30f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -320 0 0 {name=M10 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -80 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1060 -140 0 0 {name=CW2 m=1 value=30f}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -300 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -170 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -80 0 0 {name=M14 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -200 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
