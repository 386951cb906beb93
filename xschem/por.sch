v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/xschem_from_list.py from xschem/lists/por.list. Edit the list, not this file.} -400 -1450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD18}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -1140 0 0 {name=p3 lab=POR_N}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=M1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l1 sig_type=std_logic lab=CHARGE1}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l3 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 sig_type=std_logic lab=VDD18}
T {long, sets the delay with C1} 60 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -880 0 0 {name=M2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l5 sig_type=std_logic lab=CHARGE2}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l7 sig_type=std_logic lab=CHARGE1}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l8 sig_type=std_logic lab=VDD18}
T {long, sets the delay with C1} 60 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l9 sig_type=std_logic lab=CHARGE3}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -690 0 1 {name=l11 sig_type=std_logic lab=CHARGE2}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l12 sig_type=std_logic lab=VDD18}
T {long, sets the delay with C1} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -440 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l13 sig_type=std_logic lab=CHARGE3}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l14 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l15 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {thick Vth holds DELAY below VDD18} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -220 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l17 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {3.2 pF, delay with M1, M2, M13} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=RELEASE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l20 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=VDD18}
T {weak, trip point near 0.35 VDD18} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l23 sig_type=std_logic lab=RELEASE}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {strong, trip point near 0.35 VDD18} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} -20 440 0 0 {name=l28 sig_type=std_logic lab=RELEASE}
C {devices/lab_pin.sym} 20 410 0 1 {name=l29 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 20 440 0 1 {name=l30 sig_type=std_logic lab=VDD18}
T {keeper, loses to M11 in a dip} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l31 sig_type=std_logic lab=POR_N}
C {devices/lab_pin.sym} -20 660 0 0 {name=l32 sig_type=std_logic lab=RELEASE}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 20 660 0 1 {name=l34 sig_type=std_logic lab=VDD18}
T {drives one buf_1 input and wire} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l35 sig_type=std_logic lab=POR_N}
C {devices/lab_pin.sym} -20 880 0 0 {name=l36 sig_type=std_logic lab=RELEASE}
C {devices/lab_pin.sym} 20 910 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {drives one buf_1 input and wire} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -1100 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l39 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l40 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l41 sig_type=std_logic lab=PEAK}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {diode, charges the peak node} 360 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -880 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l43 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l44 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l45 sig_type=std_logic lab=PEAK}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l46 sig_type=std_logic lab=PEAK}
T {low Vth, conducts once VDD18 is 0.4 V below PEAK} 360 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -660 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -690 0 1 {name=l47 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l48 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {discharges C1, beats keeper M6} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -440 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l51 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l52 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {weak, loses to M10 in a dip} 360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -220 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l55 sig_type=std_logic lab=PEAK}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {0.5 pF, holds PEAK through a dip} 360 -180 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 0 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l57 sig_type=std_logic lab=POR_N}
C {devices/lab_pin.sym} 300 30 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {estimated wire load, 100 um} 360 40 0 0 0.2 0.2 {}
