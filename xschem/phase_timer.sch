v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} -60 -500 0 0 0.3 0.3 {}
T {CHARGING CURRENT} 160 -500 0 0 0.3 0.3 {}
T {TIMING CAPACITOR} 400 -500 0 0 0.3 0.3 {}
T {SCHMITT TRIGGER AND OUTPUT} 660 -500 0 0 0.3 0.3 {}
T {While IN is high, about 7 nA from a resistor-defined mirror charges C1, and OUT rises
when C1 reaches the Schmitt trigger's upper threshold (t_max 220 to 260 us over the
corners). IN low opens M3 and M6 empties C1 within a few nanoseconds, so every pulse
starts from zero and nothing draws current between pulses. VDD is not used.} -100 480 0 0 0.25 0.25 {}
N -120 -400 1060 -400 {lab=VDD18}
N -120 400 1060 400 {lab=VSS}
N -120 0 -20 0 {lab=IN}
N -20 -100 -20 0 {lab=IN}
N -20 0 -20 100 {lab=IN}
N 20 -400 20 -130 {lab=VDD18}
N 20 130 20 400 {lab=VSS}
N 20 -70 20 0 {lab=INB}
N 20 0 20 70 {lab=INB}
N 20 0 100 0 {lab=INB}
N 100 -300 100 0 {lab=INB}
N 100 -300 180 -300 {lab=INB}
N 220 -400 220 -330 {lab=VDD18}
N 220 -270 220 -250 {lab=SRC}
N 220 -250 220 -230 {lab=SRC}
N 220 -250 420 -250 {lab=SRC}
N 420 -250 420 -230 {lab=SRC}
N 180 -200 180 -150 {lab=PG}
N 180 -150 220 -150 {lab=PG}
N 220 -170 220 -150 {lab=PG}
N 220 -150 220 -30 {lab=PG}
N 220 -150 380 -150 {lab=PG}
N 380 -200 380 -150 {lab=PG}
N 220 30 220 400 {lab=VSS}
N 420 -170 420 0 {lab=NC}
N 420 0 420 70 {lab=NC}
N 420 130 420 400 {lab=VSS}
N 420 0 520 0 {lab=NC}
N 520 0 520 30 {lab=NC}
N 520 90 520 400 {lab=VSS}
N 520 0 680 0 {lab=NC}
N 680 -200 680 -110 {lab=NC}
N 680 -110 680 0 {lab=NC}
N 680 0 680 80 {lab=NC}
N 680 80 680 170 {lab=NC}
N 720 -400 720 -230 {lab=VDD18}
N 720 -170 720 -155 {lab=PA}
N 720 -155 720 -140 {lab=PA}
N 720 -155 820 -155 {lab=PA}
N 720 -80 720 0 {lab=Y}
N 720 0 720 50 {lab=Y}
N 720 0 780 0 {lab=Y}
N 780 -125 780 0 {lab=Y}
N 780 0 780 95 {lab=Y}
N 780 0 880 0 {lab=Y}
N 720 110 720 125 {lab=NA}
N 720 125 720 140 {lab=NA}
N 720 125 820 125 {lab=NA}
N 720 200 720 400 {lab=VSS}
N 880 -100 880 0 {lab=Y}
N 880 0 880 100 {lab=Y}
N 920 -400 920 -130 {lab=VDD18}
N 920 130 920 400 {lab=VSS}
N 920 -70 920 0 {lab=OUT}
N 920 0 920 70 {lab=OUT}
N 920 0 1060 0 {lab=OUT}
C {devices/iopin.sym} -120 -400 0 1 {name=p1 lab=VDD18}
C {devices/iopin.sym} -120 400 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -120 -460 0 1 {name=p3 lab=VDD}
C {devices/ipin.sym} -120 0 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 1060 0 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {drives the M6 reset
within a 10 ns gap} -100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l3 sig_type=std_logic lab=VDD18}
T {enable, long for
low leakage when off} 250 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VDD18}
T {reference diode,
W/L 38 times M5's} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 0 0 0 {name=R1 L=4000 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {4 MOhm, about
0.28 uA reference} 240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l6 sig_type=std_logic lab=VDD18}
T {about 7 nA
into C1} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 0 {name=C1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
T {3.9 pF, sets
t_max with M5} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 60 0 0 {name=l7 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 520 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {reset, empties C1
in a few ns} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l9 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 700 -110 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l10 sig_type=std_logic lab=VDD18}
T {M7, M8, M10, M11 long: they
limit the current while C1
ramps slowly through the threshold} 540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -125 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -125 0 1 {name=l11 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 820 -95 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {hysteresis, long
against leakage} 840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 80 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 170 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 95 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 65 0 1 {name=l15 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 820 95 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {hysteresis, long
against leakage} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l17 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {M13 long: a short pull-up
leaks 18 nA at 70 C, fast;
drives one gate and wire} 940 140 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 60 0 0 0 {name=l19 sig_type=std_logic lab=INB}
C {devices/lab_wire.sym} 320 -250 0 0 {name=l20 sig_type=std_logic lab=SRC}
C {devices/lab_wire.sym} 300 -150 0 0 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 600 0 0 0 {name=l22 sig_type=std_logic lab=NC}
C {devices/lab_wire.sym} 770 -155 0 0 {name=l23 sig_type=std_logic lab=PA}
C {devices/lab_wire.sym} 770 125 0 0 {name=l24 sig_type=std_logic lab=NA}
C {devices/lab_wire.sym} 840 0 0 0 {name=l25 sig_type=std_logic lab=Y}
