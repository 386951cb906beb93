v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} -60 -400 0 0 0.3 0.3 {}
T {FIRST FILTER} 120 -400 0 0 0.3 0.3 {}
T {SECOND FILTER} 520 -400 0 0 0.3 0.3 {}
T {OUTPUT} 860 -400 0 0 0.3 0.3 {}
T {Two matched stages of opposite polarity: an input edge crosses the lower Schmitt
threshold in one stage and the upper one in the other, so the rise and fall delays
stay equal whatever the thresholds. Glitches under 30 ns change nothing, and pulses
of 150 ns or more pass, at every corner.} -100 380 0 0 0.25 0.25 {}
N -120 -300 1140 -300 {lab=VDD18}
N -120 300 1140 300 {lab=VSS}
N -120 0 -20 0 {lab=IN}
N -20 -100 -20 0 {lab=IN}
N -20 0 -20 100 {lab=IN}
N 20 -300 20 -130 {lab=VDD18}
N 20 130 20 300 {lab=VSS}
N 20 -70 20 0 {lab=A1}
N 20 0 20 70 {lab=A1}
N 20 0 70 0 {lab=A1}
N 130 0 200 0 {lab=N1}
N 200 0 280 0 {lab=N1}
N 200 0 200 30 {lab=N1}
N 200 90 200 300 {lab=VSS}
N 280 -200 280 -110 {lab=N1}
N 280 -110 280 0 {lab=N1}
N 280 0 280 80 {lab=N1}
N 280 80 280 170 {lab=N1}
N 320 -300 320 -230 {lab=VDD18}
N 320 -170 320 -155 {lab=PA1}
N 320 -155 320 -140 {lab=PA1}
N 320 -155 420 -155 {lab=PA1}
N 320 -80 320 0 {lab=Y1}
N 320 0 320 50 {lab=Y1}
N 320 0 380 0 {lab=Y1}
N 380 -125 380 0 {lab=Y1}
N 380 0 380 95 {lab=Y1}
N 380 0 470 0 {lab=Y1}
N 320 110 320 125 {lab=NA1}
N 320 125 320 140 {lab=NA1}
N 320 125 420 125 {lab=NA1}
N 320 200 320 300 {lab=VSS}
N 530 0 600 0 {lab=N2}
N 600 0 680 0 {lab=N2}
N 600 0 600 30 {lab=N2}
N 600 90 600 300 {lab=VSS}
N 680 -200 680 -110 {lab=N2}
N 680 -110 680 0 {lab=N2}
N 680 0 680 80 {lab=N2}
N 680 80 680 170 {lab=N2}
N 720 -300 720 -230 {lab=VDD18}
N 720 -170 720 -155 {lab=PA2}
N 720 -155 720 -140 {lab=PA2}
N 720 -155 820 -155 {lab=PA2}
N 720 -80 720 0 {lab=Y2}
N 720 0 720 50 {lab=Y2}
N 720 0 780 0 {lab=Y2}
N 780 -125 780 0 {lab=Y2}
N 780 0 780 95 {lab=Y2}
N 780 0 880 0 {lab=Y2}
N 720 110 720 125 {lab=NA2}
N 720 125 720 140 {lab=NA2}
N 720 125 820 125 {lab=NA2}
N 720 200 720 300 {lab=VSS}
N 880 -100 880 0 {lab=Y2}
N 880 0 880 100 {lab=Y2}
N 920 -300 920 -130 {lab=VDD18}
N 920 130 920 300 {lab=VSS}
N 920 -70 920 0 {lab=OUTI}
N 920 0 920 70 {lab=OUTI}
N 920 0 960 0 {lab=OUTI}
N 1020 0 1080 0 {lab=OUT}
N 1080 0 1140 0 {lab=OUT}
N 1080 0 1080 30 {lab=OUT}
N 1080 90 1080 300 {lab=VSS}
C {devices/iopin.sym} -120 -300 0 1 {name=p1 lab=VDD18}
C {devices/iopin.sym} -120 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1140 0 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {drives 220 kOhm,
threshold near mid supply} -100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 1 0 {name=R1 L=220 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {220 kOhm with C1,
about 35 ns a stage} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 60 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF} 210 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 300 -110 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l5 sig_type=std_logic lab=VDD18}
T {M3, M4: pull-up of Y1 into
R2 as strong as M6, M7's pull-down} 130 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -125 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -125 0 1 {name=l6 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 420 -95 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {hysteresis} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 170 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 95 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 65 0 1 {name=l10 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 420 95 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {hysteresis} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 1 0 {name=R2 L=220 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {matched to R1} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 60 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {matched to C1} 610 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M9 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l13 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 700 -110 0 0 {name=M10 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l14 sig_type=std_logic lab=VDD18}
T {M9 to M14: copy of the
first Schmitt trigger} 560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -125 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -125 0 1 {name=l15 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 820 -95 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 80 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 170 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 95 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 65 0 1 {name=l19 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 820 95 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l21 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {drives R3} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 990 0 1 0 {name=R3 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 990 -20 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {300 kOhm with the wire: edges of about
4 ns. Sharper edges into the co-simulated
controller make ngspice step back behind
Icarus's time, and so did 0.6 to 1.6 MOhm.
Slower ones cost width error at the
controller's input threshold.} 950 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 60 0 0 {name=CW1 m=1 value=10f}
T {estimated wire
load, 50 um} 1090 80 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 940 0 0 0 {name=l33 sig_type=std_logic lab=OUTI}
C {devices/lab_wire.sym} 50 0 0 0 {name=l23 sig_type=std_logic lab=A1}
C {devices/lab_wire.sym} 160 0 0 0 {name=l24 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 370 -155 0 0 {name=l25 sig_type=std_logic lab=PA1}
C {devices/lab_wire.sym} 370 125 0 0 {name=l26 sig_type=std_logic lab=NA1}
C {devices/lab_wire.sym} 440 0 0 0 {name=l27 sig_type=std_logic lab=Y1}
C {devices/lab_wire.sym} 560 0 0 0 {name=l28 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 770 -155 0 0 {name=l29 sig_type=std_logic lab=PA2}
C {devices/lab_wire.sym} 770 125 0 0 {name=l30 sig_type=std_logic lab=NA2}
C {devices/lab_wire.sym} 840 0 0 0 {name=l31 sig_type=std_logic lab=Y2}
