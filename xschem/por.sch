v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD18}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=POR_N}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=0.42 L=20}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l0_D lab=CHARGE1}
C {devices/lab_pin.sym} -20 -400 0 1 {name=l0_G lab=VSS}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l0_S lab=VDD18}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l0_B lab=VDD18}
T {long, sets the delay with C1} -40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -400 0 0 {name=M2 W=0.42 L=20}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l1_D lab=CHARGE2}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l1_G lab=VSS}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l1_S lab=CHARGE1}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l1_B lab=VDD18}
T {long, sets the delay with C1} 220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=M13 W=0.42 L=20}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l2_D lab=CHARGE3}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l2_G lab=VSS}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l2_S lab=CHARGE2}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l2_B lab=VDD18}
T {long, sets the delay with C1} 480 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -400 0 0 {name=M3 W=0.42 L=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l3_D lab=CHARGE3}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l3_G lab=VDD18}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l3_S lab=DELAY}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l3_B lab=VSS}
T {thick Vth holds DELAY below VDD18} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -400 0 0 {name=C1 W=40 L=40 MF=1}
C {devices/lab_pin.sym} 1040 -430 0 0 {name=l4_c0 lab=DELAY}
C {devices/lab_pin.sym} 1040 -370 0 0 {name=l4_c1 lab=VSS}
T {3.2 pF, delay with M1, M2, M13} 1000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M4 W=0.42 L=1}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l5_D lab=RELEASE}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l5_G lab=DELAY}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l5_S lab=VDD18}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l5_B lab=VDD18}
T {weak, trip point near 0.35 VDD18} 1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M5 W=1 L=0.15}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l6_D lab=RELEASE}
C {devices/lab_pin.sym} -20 -180 0 1 {name=l6_G lab=DELAY}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l6_B lab=VSS}
T {strong, trip point near 0.35 VDD18} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -180 0 0 {name=M6 W=0.42 L=2}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l7_D lab=DELAY}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l7_G lab=RELEASE}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l7_S lab=VDD18}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l7_B lab=VDD18}
T {keeper, loses to M11 in a dip} 220 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -180 0 0 {name=M7 W=1 L=0.15}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l8_D lab=POR_N}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l8_G lab=RELEASE}
C {devices/lab_pin.sym} 540 -210 0 0 {name=l8_S lab=VDD18}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l8_B lab=VDD18}
T {drives one buf_1 input and wire} 480 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -180 0 0 {name=M8 W=0.5 L=0.15}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l9_D lab=POR_N}
C {devices/lab_pin.sym} 760 -180 0 1 {name=l9_G lab=RELEASE}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l9_B lab=VSS}
T {drives one buf_1 input and wire} 740 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -180 0 0 {name=M9 W=0.42 L=0.5}
C {devices/lab_pin.sym} 1060 -210 0 0 {name=l10_D lab=VDD18}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l10_G lab=VDD18}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l10_S lab=PEAK}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l10_B lab=VSS}
T {diode, charges the peak node} 1000 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -180 0 0 {name=M10 W=2 L=0.5}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l11_D lab=DIP}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l11_G lab=VDD18}
C {devices/lab_pin.sym} 1320 -210 0 0 {name=l11_S lab=PEAK}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l11_B lab=PEAK}
T {low Vth, conducts once VDD18 is 0.4 V below PEAK} 1260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M11 W=1 L=0.15}
C {devices/lab_pin.sym} 20 10 0 0 {name=l12_D lab=DELAY}
C {devices/lab_pin.sym} -20 40 0 1 {name=l12_G lab=DIP}
C {devices/lab_pin.sym} 20 70 0 0 {name=l12_S lab=VSS}
C {devices/lab_pin.sym} 20 40 0 0 {name=l12_B lab=VSS}
T {discharges C1, beats keeper M6} -40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 40 0 0 {name=M12 W=0.42 L=20}
C {devices/lab_pin.sym} 280 10 0 0 {name=l13_D lab=DIP}
C {devices/lab_pin.sym} 240 40 0 1 {name=l13_G lab=VDD18}
C {devices/lab_pin.sym} 280 70 0 0 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=l13_B lab=VSS}
T {weak, loses to M10 in a dip} 220 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 40 0 0 {name=C2 W=16 L=16 MF=1}
C {devices/lab_pin.sym} 520 10 0 0 {name=l14_c0 lab=PEAK}
C {devices/lab_pin.sym} 520 70 0 0 {name=l14_c1 lab=VSS}
T {0.5 pF, holds PEAK through a dip} 480 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 40 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 780 10 0 0 {name=l15_p lab=POR_N}
C {devices/lab_pin.sym} 780 70 0 0 {name=l15_m lab=VSS}
T {estimated wire load, 100 um} 740 90 0 0 0.2 0.2 {}
