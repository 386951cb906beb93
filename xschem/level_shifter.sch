v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} -420 -460 0 0 0.4 0.4 {}
T {CROSS-COUPLED LATCH} -20 -460 0 0 0.4 0.4 {}
T {OUTPUT DRIVERS} 480 -460 0 0 0.4 0.4 {}
T {HOLD-OFF WITHOUT VDD18} 940 -460 0 0 0.4 0.4 {}
T {long channel keeps
the off leakage low} -250 -260 0 0 0.2 0.2 {}
T {as M1} -250 -110 0 0 0.2 0.2 {}
T {wide enough to overturn
M5 with 1.71 V on the
gate, ss} 50 -70 0 0 0.2 0.2 {}
T {as M3, against M6} 110 -30 0 0 0.2 0.2 {}
T {weak pull-up,
loses to M3} 50 -330 0 0 0.2 0.2 {}
T {weak pull-up, loses
to M4 and M7} 290 -330 0 0 0.2 0.2 {}
T {wide, overturns M6
with 1 V on HOLD} 380 -30 0 0 0.2 0.2 {}
T {50 fF keeps B low
while VDD ramps} 240 30 0 0 0.2 0.2 {}
T {drives 0.5 pF in a few ns,
sized against M9} 550 -360 0 0 0.2 0.2 {}
T {paired with M8} 550 -60 0 0 0.2 0.2 {}
T {drives 0.5 pF in a few ns,
sized against M11} 810 -360 0 0 0.2 0.2 {}
T {paired with M10} 810 -60 0 0 0.2 0.2 {}
T {wire load, about
150 um each} 600 -110 0 0 0.2 0.2 {}
T {diode, charges PEAK} 1070 -330 0 0 0.2 0.2 {}
T {conducts once VDD18 sits
0.9 V under PEAK} 1060 -130 0 0 0.2 0.2 {}
T {weak, M13 wins in a dip} 1050 -60 0 0 0.2 0.2 {}
T {130 fF holds PEAK
through a dip} 1130 -220 0 0 0.2 0.2 {}
N -420 -400 800 -400 {lab=VDD}
N -420 0 1100 0 {lab=VSS}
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
N 360 -110 360 -150 {lab=B}
N 360 -150 260 -150 {lab=B}
N 310 -70 310 -150 {lab=B}
N 310 -10 310 0 {lab=VSS}
N 360 -50 360 0 {lab=VSS}
N 360 -80 340 -80 {lab=VSS}
N 340 -80 340 0 {lab=VSS}
N 400 -80 420 -80 {lab=HOLD}
N 20 -200 480 -200 {lab=A}
N 480 -320 480 -80 {lab=A}
N 520 -350 520 -400 {lab=VDD}
N 520 -320 540 -320 {lab=VDD}
N 540 -320 540 -400 {lab=VDD}
N 520 -290 520 -110 {lab=OUT}
N 520 -50 520 0 {lab=VSS}
N 520 -80 540 -80 {lab=VSS}
N 540 -80 540 0 {lab=VSS}
N 520 -200 620 -200 {lab=OUT}
N 520 -170 580 -170 {lab=OUT}
N 580 -110 580 0 {lab=VSS}
N 260 -240 740 -240 {lab=B}
N 740 -320 740 -80 {lab=B}
N 780 -350 780 -400 {lab=VDD}
N 780 -320 800 -320 {lab=VDD}
N 800 -320 800 -400 {lab=VDD}
N 780 -290 780 -110 {lab=OUT_B}
N 780 -50 780 0 {lab=VSS}
N 780 -80 800 -80 {lab=VSS}
N 800 -80 800 0 {lab=VSS}
N 780 -200 880 -200 {lab=OUT_B}
N 780 -170 840 -170 {lab=OUT_B}
N 840 -110 840 0 {lab=VSS}
N 1020 -330 1020 -360 {lab=VDD18}
N 980 -360 1020 -360 {lab=VDD18}
N 980 -360 980 -300 {lab=VDD18}
N 980 -300 980 -170 {lab=VDD18}
N 980 -170 980 -80 {lab=VDD18}
N 1020 -300 1060 -300 {lab=VSS}
N 1020 -270 1020 -200 {lab=PEAK}
N 1020 -170 1040 -170 {lab=PEAK}
N 1040 -170 1040 -230 {lab=PEAK}
N 1020 -230 1040 -230 {lab=PEAK}
N 1040 -230 1100 -230 {lab=PEAK}
N 1100 -170 1100 0 {lab=VSS}
N 1020 -140 1020 -110 {lab=HOLD}
N 1020 -140 1080 -140 {lab=HOLD}
N 1020 -50 1020 0 {lab=VSS}
N 1020 -80 1040 -80 {lab=VSS}
N 1040 -80 1040 0 {lab=VSS}
C {devices/iopin.sym} -420 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -300 0 1 {name=p2 lab=VDD18}
C {devices/iopin.sym} -420 0 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} -420 -180 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 620 -200 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} 880 -200 0 0 {name=p6 lab=OUT_B}
C {devices/lab_wire.sym} -100 -150 0 0 {name=l1 lab=IN_B}
C {devices/lab_wire.sym} 20 -140 3 1 {name=l2 lab=A}
C {devices/lab_wire.sym} 260 -140 3 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l4 lab=HOLD}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l5 lab=VDD18}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l6 lab=VSS}
C {devices/lab_wire.sym} 1070 -230 0 0 {name=l7 lab=PEAK}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l8 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -240 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -120 0 0 {name=M2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -80 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -320 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -320 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -80 0 1 {name=M7 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 310 -40 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -320 0 0 {name=M8 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -80 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 580 -140 0 0 {name=CW1 m=1 value=30f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -320 0 0 {name=M10 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -80 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 840 -140 0 0 {name=CW2 m=1 value=30f}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -170 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -80 0 0 {name=M14 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
