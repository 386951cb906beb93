v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/xschem_from_list.py from xschem/lists/bias.list. Edit the list, not this file.} -400 -1450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=BIAS_ON}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=BIAS_ON_B}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=CAL_ON}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=CAL_ON_B}
C {devices/opin.sym} -400 -990 0 0 {name=p8 lab=IREF}
C {devices/opin.sym} -400 -960 0 0 {name=p9 lab=IBN_DAC}
C {devices/opin.sym} -400 -930 0 0 {name=p10 lab=IBP_MIR}
C {devices/opin.sym} -400 -900 0 0 {name=p11 lab=IB_INT}
C {devices/opin.sym} -400 -870 0 0 {name=p12 lab=IB_CMP}
T {NMOS REFERENCE AND SINK} -40 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1100 0 0 {name=MNC0[1:0] W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l3 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {cascode diode, sets VCASN} 60 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -880 0 0 {name=MN0[1:0] W=3 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2 units of 0.5 uA, Vov 0.2 V} 60 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -660 0 0 {name=MNC1 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -690 0 1 {name=l9 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode, 1 unit density} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -440 0 0 {name=MN1 W=3 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1 unit, feeds the PMOS reference} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -220 0 0 {name=MNC2[1:0] W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l17 sig_type=std_logic lab=IBP_MIR}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l19 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cascode, holds ratio to 2 V drain} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN2[1:0] W=3 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {2 units, 1 uA sunk} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MNOFF0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=BIAS_ON_B}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {takes bench current when down} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNOFF1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l29 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l30 sig_type=std_logic lab=BIAS_ON_B}
C {devices/lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {grounds mirror gates when down} 60 480 0 0 0.2 0.2 {}
T {PMOS REFERENCE AND SOURCES} 260 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1100 0 0 {name=MP0 W=4 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l33 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l34 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {1 unit of 0.5 uA, sigma 1 %} 360 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -880 0 0 {name=MPC0 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l37 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l38 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l39 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l40 sig_type=std_logic lab=PB}
T {cascode diode in own well, sets VCASP} 360 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -660 0 0 {name=MP1[7:0] W=4 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l41 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l42 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -690 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {8 units, 4 uA} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -440 0 0 {name=MPC1[7:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l45 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l46 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l47 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l48 sig_type=std_logic lab=P1}
T {cascode in own well, 8 units density} 360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -220 0 0 {name=MP2[1:0] W=4 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l49 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {2 units, 1 uA} 360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPC2[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l53 sig_type=std_logic lab=IBN_DAC}
C {devices/lab_pin.sym} 280 0 0 0 {name=l54 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l55 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l56 sig_type=std_logic lab=P2}
T {cascode in own well, 2 units density} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 220 0 0 {name=MP3[1:0] W=4 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 250 0 1 {name=l57 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 280 220 0 0 {name=l58 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 190 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 220 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {2 units, 1 uA} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 440 0 0 {name=MPC3[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l61 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 280 440 0 0 {name=l62 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 320 410 0 1 {name=l63 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 320 440 0 1 {name=l64 sig_type=std_logic lab=P3}
T {cascode in own well, 2 units density} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 660 0 0 {name=MNS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l65 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 280 660 0 0 {name=l66 sig_type=std_logic lab=CAL_ON}
C {devices/lab_pin.sym} 320 690 0 1 {name=l67 sig_type=std_logic lab=IB_INT}
C {devices/lab_pin.sym} 320 660 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {series switch, Vgs 4 V} 360 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 880 0 0 {name=MP4[1:0] W=4 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 910 0 1 {name=l69 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 280 880 0 0 {name=l70 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 850 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 880 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {2 units, 1 uA} 360 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1100 0 0 {name=MPC4[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1070 0 1 {name=l73 sig_type=std_logic lab=Q4}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l74 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 620 -1130 0 1 {name=l75 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 620 -1100 0 1 {name=l76 sig_type=std_logic lab=P4}
T {cascode in own well, 2 units density} 660 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -880 0 0 {name=MNS4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -910 0 1 {name=l77 sig_type=std_logic lab=Q4}
C {devices/lab_pin.sym} 580 -880 0 0 {name=l78 sig_type=std_logic lab=CAL_ON}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l79 sig_type=std_logic lab=IB_CMP}
C {devices/lab_pin.sym} 620 -880 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {series switch, Vgs 4 V} 660 -840 0 0 0.2 0.2 {}
T {POWER-DOWN} 860 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -1100 0 0 {name=MND3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1130 0 1 {name=l81 sig_type=std_logic lab=IB_INT}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l82 sig_type=std_logic lab=CAL_ON_B}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {holds integrator bias at 0 V} 960 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -880 0 0 {name=MND4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -910 0 1 {name=l85 sig_type=std_logic lab=IB_CMP}
C {devices/lab_pin.sym} 880 -880 0 0 {name=l86 sig_type=std_logic lab=CAL_ON_B}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -880 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {holds comparator bias at 0 V} 960 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -660 0 0 {name=MPOFF0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l89 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l90 sig_type=std_logic lab=BIAS_ON}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {lifts mirror gates when down} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -440 0 0 {name=MPOFF1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l93 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l94 sig_type=std_logic lab=BIAS_ON}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {lifts cascode gates when down} 960 -400 0 0 0.2 0.2 {}
T {WIRE LOADS} 1160 -1220 0 0 0.4 0.4 {}
C {devices/capa.sym} 1200 -1100 0 0 {name=CW_IBIAS m=1 value=50f}
C {devices/lab_pin.sym} 1200 -1130 0 1 {name=l97 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1200 -1070 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {pad route estimate} 1260 -1060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -880 0 0 {name=CW_IREF m=1 value=100f}
C {devices/lab_pin.sym} 1200 -910 0 1 {name=l99 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1200 -850 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {route to DAC reference estimate} 1260 -840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -660 0 0 {name=CW_IBN m=1 value=100f}
C {devices/lab_pin.sym} 1200 -690 0 1 {name=l101 sig_type=std_logic lab=IBN_DAC}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {route to DAC estimate} 1260 -620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -440 0 0 {name=CW_IBP m=1 value=100f}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l103 sig_type=std_logic lab=IBP_MIR}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {route to source mirror estimate} 1260 -400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -220 0 0 {name=CW_IBINT m=1 value=50f}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l105 sig_type=std_logic lab=IB_INT}
C {devices/lab_pin.sym} 1200 -190 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {route to integrator estimate} 1260 -180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=CW_IBCMP m=1 value=50f}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l107 sig_type=std_logic lab=IB_CMP}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {route to comparator estimate} 1260 40 0 0 0.2 0.2 {}
