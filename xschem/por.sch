v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPPLY DIP DETECTOR} -480 -600 0 0 0.3 0.3 {}
T {RAMP DELAY} -60 -600 0 0 0.3 0.3 {}
T {RELEASE} 260 -600 0 0 0.3 0.3 {}
T {OUTPUT} 500 -600 0 0 0.3 0.3 {}
N -560 -500 720 -500 {lab=VDD18}
N -560 500 720 500 {lab=VSS}
N 20 -500 20 -450 {lab=VDD18}
N 20 -390 20 -360 {lab=CHARGE1}
N 20 -300 20 -270 {lab=CHARGE2}
N 20 -210 20 -180 {lab=CHARGE3}
N 20 -120 20 -60 {lab=DELAY}
N 20 -60 20 100 {lab=DELAY}
N 20 160 20 500 {lab=VSS}
N -80 -60 20 -60 {lab=DELAY}
N 20 -60 170 -60 {lab=DELAY}
N 170 -60 280 -60 {lab=DELAY}
N 170 -170 170 -60 {lab=DELAY}
N 170 -500 170 -230 {lab=VDD18}
N 280 -120 280 -60 {lab=DELAY}
N 280 -60 280 0 {lab=DELAY}
N 320 -500 320 -150 {lab=VDD18}
N 320 -90 320 -60 {lab=RELEASE}
N 320 -60 320 -30 {lab=RELEASE}
N 320 30 320 500 {lab=VSS}
N 320 -60 530 -60 {lab=RELEASE}
N 530 -120 530 -60 {lab=RELEASE}
N 530 -60 530 0 {lab=RELEASE}
N 570 -500 570 -150 {lab=VDD18}
N 570 -90 570 -60 {lab=POR_N}
N 570 -60 570 -30 {lab=POR_N}
N 570 30 570 500 {lab=VSS}
N 570 -60 650 -60 {lab=POR_N}
N 650 -60 720 -60 {lab=POR_N}
N 650 -60 650 -30 {lab=POR_N}
N 650 30 650 500 {lab=VSS}
N -380 -500 -380 -350 {lab=VDD18}
N -380 -350 -380 -330 {lab=VDD18}
N -420 -350 -380 -350 {lab=VDD18}
N -420 -350 -420 -300 {lab=VDD18}
N -380 -270 -380 -220 {lab=PEAK}
N -380 -220 -380 -180 {lab=PEAK}
N -380 -220 -230 -220 {lab=PEAK}
N -230 -190 -200 -190 {lab=PEAK}
N -200 -220 -200 -190 {lab=PEAK}
N -230 -220 -200 -220 {lab=PEAK}
N -380 -120 -380 500 {lab=VSS}
N -230 -160 -230 -120 {lab=DIP}
N -230 -120 -230 -80 {lab=DIP}
N -230 -120 -120 -120 {lab=DIP}
N -120 -120 -120 60 {lab=DIP}
N -230 -20 -230 500 {lab=VSS}
N -80 -60 -80 30 {lab=DELAY}
N -80 90 -80 500 {lab=VSS}
C {devices/iopin.sym} -560 -500 0 1 {name=p1 lab=VDD18}
C {devices/iopin.sym} -560 500 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 720 -60 0 0 {name=p3 lab=POR_N}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M1 W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l2 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=M2 W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l4 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M13 W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l6 sig_type=std_logic lab=VDD18}
T {M1, M2, M13: three long
devices in series charge C1,
ramp delay. W=0.42 at this
length has a negative Pclm at
ss and 0 C, a fatal model
error without ngbehavior=hsa.} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {thick Vth holds
DELAY below VDD18} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 130 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {3.2 pF, delay
with M1, M2, M13} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -200 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 -200 0 0 {name=l9 sig_type=std_logic lab=RELEASE}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l10 sig_type=std_logic lab=VDD18}
T {keeper, loses
to M11 in a dip} 190 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l11 sig_type=std_logic lab=VDD18}
T {weak, trip point
near 0.35 VDD18} 340 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {strong, trip point
near 0.35 VDD18} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -120 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l13 sig_type=std_logic lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {M7, M8: drive one
buf_1 input and wire} 600 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 650 0 0 0 {name=CW1 m=1 value=20f}
T {estimated wire
load, 100 um} 670 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -300 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {diode, charges
the peak node} -340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -150 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, holds PEAK
through a dip} -520 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -190 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -270 -190 0 0 {name=l16 sig_type=std_logic lab=VDD18}
T {low Vth, conducts once VDD18
is 0.4 V below PEAK} -190 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 -50 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -270 -50 0 0 {name=l17 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} -230 -50 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {weak, loses to
M10 in a dip} -340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {discharges C1,
beats keeper M6} -60 100 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 -390 0 1 {name=l20 sig_type=std_logic lab=CHARGE1}
C {devices/lab_wire.sym} 20 -300 0 1 {name=l21 sig_type=std_logic lab=CHARGE2}
C {devices/lab_wire.sym} 20 -210 0 1 {name=l22 sig_type=std_logic lab=CHARGE3}
C {devices/lab_wire.sym} 100 -60 0 0 {name=l23 sig_type=std_logic lab=DELAY}
C {devices/lab_wire.sym} 420 -60 0 0 {name=l24 sig_type=std_logic lab=RELEASE}
C {devices/lab_wire.sym} -300 -220 0 0 {name=l25 sig_type=std_logic lab=PEAK}
C {devices/lab_wire.sym} -180 -120 0 0 {name=l26 sig_type=std_logic lab=DIP}
