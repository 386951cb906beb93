v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VDD18}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=OUT_B}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=1 L=0.5}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l0_D lab=IN_B}
C {devices/lab_pin.sym} -20 -400 0 1 {name=l0_G lab=IN}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l0_S lab=VDD18}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l0_B lab=VDD18}
T {input inverter, long for low leakage} -40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -400 0 0 {name=M2 W=0.5 L=0.5}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l1_D lab=IN_B}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l1_G lab=IN}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l1_S lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l1_B lab=VSS}
T {input inverter, long for low leakage} 220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -400 0 0 {name=M3 W=2 L=0.5}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l2_D lab=A}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l2_G lab=IN}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l2_S lab=VSS}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l2_B lab=VSS}
T {beats M5 at 1.71 V gate drive, ss} 480 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -400 0 0 {name=M4 W=2 L=0.5}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l3_D lab=B}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l3_G lab=IN_B}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l3_B lab=VSS}
T {beats M6 at 1.71 V gate drive, ss} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -400 0 0 {name=M5 W=0.42 L=4}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l4_D lab=A}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l4_G lab=B}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l4_S lab=VDD}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l4_B lab=VDD}
T {weak latch pull-up, loses to M3} 1000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=M6 W=0.42 L=4}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l5_D lab=B}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l5_G lab=A}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l5_S lab=VDD}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l5_B lab=VDD}
T {weak latch pull-up, loses to M4 and M7} 1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=M7 W=8 L=0.5}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l6_D lab=B}
C {devices/lab_pin.sym} -20 -180 0 1 {name=l6_G lab=HOLD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l6_B lab=VSS}
T {beats M6 with 1 V on HOLD} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -180 0 0 {name=M8 W=2.5 L=0.5}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l7_D lab=OUT}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l7_G lab=A}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l7_S lab=VDD}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l7_B lab=VDD}
T {0.5 pF in a few ns, matched to M9} 220 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -180 0 0 {name=M9 W=1 L=0.5}
C {devices/lab_pin.sym} 540 -210 0 0 {name=l8_D lab=OUT}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l8_G lab=A}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l8_B lab=VSS}
T {0.5 pF in a few ns, matched to M8} 480 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -180 0 0 {name=M10 W=2.5 L=0.5}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l9_D lab=OUT_B}
C {devices/lab_pin.sym} 760 -180 0 1 {name=l9_G lab=B}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l9_S lab=VDD}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l9_B lab=VDD}
T {0.5 pF in a few ns, matched to M11} 740 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -180 0 0 {name=M11 W=1 L=0.5}
C {devices/lab_pin.sym} 1060 -210 0 0 {name=l10_D lab=OUT_B}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l10_G lab=B}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l10_S lab=VSS}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l10_B lab=VSS}
T {0.5 pF in a few ns, matched to M10} 1000 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -180 0 0 {name=M12 W=0.42 L=0.5}
C {devices/lab_pin.sym} 1320 -210 0 0 {name=l11_D lab=VDD18}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l11_G lab=VDD18}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l11_S lab=PEAK}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l11_B lab=VSS}
T {diode, charges the peak node} 1260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M13 W=2 L=0.5}
C {devices/lab_pin.sym} 20 70 0 0 {name=l12_D lab=HOLD}
C {devices/lab_pin.sym} -20 40 0 1 {name=l12_G lab=VDD18}
C {devices/lab_pin.sym} 20 10 0 0 {name=l12_S lab=PEAK}
C {devices/lab_pin.sym} 20 40 0 0 {name=l12_B lab=PEAK}
T {conducts once VDD18 is 0.9 V below PEAK} -40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 40 0 0 {name=M14 W=0.42 L=8}
C {devices/lab_pin.sym} 280 10 0 0 {name=l13_D lab=HOLD}
C {devices/lab_pin.sym} 240 40 0 1 {name=l13_G lab=VDD18}
C {devices/lab_pin.sym} 280 70 0 0 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=l13_B lab=VSS}
T {weak, loses to M13 in a dip} 220 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 40 0 0 {name=C1 W=8 L=8 MF=1}
C {devices/lab_pin.sym} 520 10 0 0 {name=l14_c0 lab=PEAK}
C {devices/lab_pin.sym} 520 70 0 0 {name=l14_c1 lab=VSS}
T {130 fF, holds PEAK through a dip} 480 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 40 0 0 {name=C2 W=5 L=5 MF=1}
C {devices/lab_pin.sym} 780 10 0 0 {name=l15_c0 lab=B}
C {devices/lab_pin.sym} 780 70 0 0 {name=l15_c1 lab=VSS}
T {50 fF, B stays low as VDD ramps} 740 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 40 0 0 {name=CW1 value=30f m=1}
C {devices/lab_pin.sym} 1040 10 0 0 {name=l16_p lab=OUT}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l16_m lab=VSS}
T {estimated wire load, 150 um} 1000 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 40 0 0 {name=CW2 value=30f m=1}
C {devices/lab_pin.sym} 1300 10 0 0 {name=l17_p lab=OUT_B}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l17_m lab=VSS}
T {estimated wire load, 150 um} 1260 90 0 0 0.2 0.2 {}
