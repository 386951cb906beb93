v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/xschem_from_list.py from xschem/lists/comparator.list. Edit the list, not this file.} -400 -1450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=VDD18}
C {devices/iopin.sym} -400 -1140 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=EN18}
C {devices/opin.sym} -400 -990 0 0 {name=p8 lab=OUT}
T {5 V INPUT STAGE} -40 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1100 0 0 {name=MNB[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2 units of 0.5 uA} 60 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -880 0 0 {name=MNPB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.5 uA for the tail reference} 60 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -660 0 0 {name=MPB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l9 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -690 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {0.5 uA tail reference} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -440 0 0 {name=MPT[3:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2 uA tail, 4 units} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -220 0 0 {name=MPA W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l17 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l20 sig_type=std_logic lab=TAIL}
T {gm/I 17, sigma 2 mV, own well} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPO W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {matches MPA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MNA W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {1 uA mirror diode} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNO W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l29 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l30 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches MNA} 60 480 0 0 0.2 0.2 {}
T {1.8 V SECOND STAGE} 260 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -1100 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l34 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {1 uA at balance, as MNA} 360 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -880 0 0 {name=MN18B W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l37 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l38 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {0.5 uA for the 1.8 V load reference} 360 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -660 0 0 {name=MEN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -690 0 1 {name=l41 sig_type=std_logic lab=VBP18}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l42 sig_type=std_logic lab=EN18}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l43 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {enable, all terminals below 1.8 V} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MPD W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l45 sig_type=std_logic lab=VBP18}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l46 sig_type=std_logic lab=VBP18}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l47 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l48 sig_type=std_logic lab=VDD18}
T {0.5 uA load reference} 360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -220 0 0 {name=MPL[1:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l50 sig_type=std_logic lab=VBP18}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l51 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l52 sig_type=std_logic lab=VDD18}
T {1 uA load, twice MPD} 360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l53 sig_type=std_logic lab=VBP18}
C {devices/lab_pin.sym} 280 0 0 0 {name=l54 sig_type=std_logic lab=EN18}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l55 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 320 0 0 1 {name=l56 sig_type=std_logic lab=VDD18}
T {turns the load off when disabled} 360 40 0 0 0.2 0.2 {}
T {OUTPUT AND ENABLE} 560 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1100 0 0 {name=MXD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1130 0 1 {name=l57 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l58 sig_type=std_logic lab=EN18_B}
C {devices/lab_pin.sym} 620 -1070 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -1100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds X low when disabled} 660 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -880 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l61 sig_type=std_logic lab=EN18_B}
C {devices/lab_pin.sym} 580 -880 0 0 {name=l62 sig_type=std_logic lab=EN18}
C {devices/lab_pin.sym} 620 -910 0 1 {name=l63 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 620 -880 0 1 {name=l64 sig_type=std_logic lab=VDD18}
T {enable inverter} 660 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -660 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -690 0 1 {name=l65 sig_type=std_logic lab=EN18_B}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l66 sig_type=std_logic lab=EN18}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {enable inverter} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=MGP1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l69 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l70 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l71 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l72 sig_type=std_logic lab=VDD18}
T {long, limits current near trip} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -220 0 0 {name=MGP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l73 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l74 sig_type=std_logic lab=EN18}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l75 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l76 sig_type=std_logic lab=VDD18}
T {NAND enable leg} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MGN1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l77 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l78 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l79 sig_type=std_logic lab=YS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {long, limits current near trip} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 1 {name=l81 sig_type=std_logic lab=YS}
C {devices/lab_pin.sym} 580 220 0 0 {name=l82 sig_type=std_logic lab=EN18}
C {devices/lab_pin.sym} 620 250 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 220 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {NAND enable leg} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MOP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 440 0 0 {name=l86 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 410 0 1 {name=l87 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 620 440 0 1 {name=l88 sig_type=std_logic lab=VDD18}
T {long, one buf_1 input is light} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 660 0 0 {name=l90 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 690 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 660 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {long, one buf_1 input is light} 660 700 0 0 0.2 0.2 {}
T {WIRE LOADS} 860 -1220 0 0 0.4 0.4 {}
C {devices/capa.sym} 900 -1100 0 0 {name=CW_OUT m=1 value=20f}
C {devices/lab_pin.sym} 900 -1130 0 1 {name=l93 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 900 -1070 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {route to synchroniser estimate} 960 -1060 0 0 0.2 0.2 {}
