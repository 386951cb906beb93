v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/xschem_from_list.py from xschem/lists/integrator.list. Edit the list, not this file.} -400 -1450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -1110 0 0 {name=p4 lab=CALN}
C {devices/opin.sym} -400 -1080 0 0 {name=p5 lab=INTOUT}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=RST}
C {devices/ipin.sym} -400 -990 0 0 {name=p8 lab=RST_B}
T {INPUT STAGE} -40 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1100 0 0 {name=MNB[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2 units of 0.5 uA, Vov 0.12 V} 60 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -880 0 0 {name=MT[7:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4 uA tail sets 4 V/us slew} 60 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -660 0 0 {name=M1 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -690 0 1 {name=l9 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l10 sig_type=std_logic lab=AMP_INN}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {gm/I 7 sets UGF, sigma 1.5 mV} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -440 0 0 {name=M2 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l13 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches M1} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -220 0 0 {name=M3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l17 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l18 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {2 uA load, Vsg near GP} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {matches M3} 60 40 0 0 0.2 0.2 {}
T {CLASS-AB OUTPUT} 260 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1100 0 0 {name=MPS[1:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l25 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l26 sig_type=std_logic lab=VBPH}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {1 uA into class-AB control} 360 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -880 0 0 {name=MB2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l29 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l31 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {0.5 uA floating control} 360 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -660 0 0 {name=MB1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -690 0 1 {name=l33 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l35 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {0.5 uA floating control} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -440 0 0 {name=MNS[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l37 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l38 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {1 uA out of class-AB control} 360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -220 0 0 {name=MP[5:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l41 sig_type=std_logic lab=INTOUT}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l42 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {4 uA idle, sources over 20 uA} 360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MN[5:0] W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l45 sig_type=std_logic lab=INTOUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l46 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {4 uA idle, sinks over 20 uA} 360 40 0 0 0.2 0.2 {}
T {CLASS-AB BIAS} 560 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1100 0 0 {name=MPR W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1070 0 1 {name=l49 sig_type=std_logic lab=VBPH}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l50 sig_type=std_logic lab=VBPH}
C {devices/lab_pin.sym} 620 -1130 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -1100 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {output replica, 1/6 of MP} 660 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -880 0 0 {name=MB2R W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 -880 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -910 0 1 {name=l55 sig_type=std_logic lab=VBPH}
C {devices/lab_pin.sym} 620 -880 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {replica of MB2} 660 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -660 0 0 {name=MNSP W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -690 0 1 {name=l57 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l58 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {0.5 uA for the PMOS stack} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -440 0 0 {name=MPSN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l61 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l62 sig_type=std_logic lab=VBPH}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {0.5 uA for the NMOS stack} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -220 0 0 {name=MB1R W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l65 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l67 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {replica of MB1} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l69 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l70 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} 620 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {output replica, 1/6 of MN} 660 40 0 0 0.2 0.2 {}
T {ENABLE FROM IB} 860 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1100 0 0 {name=MKP1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l73 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l74 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 -1130 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -1100 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -880 0 0 {name=MKP2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l77 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 880 -880 0 0 {name=l78 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 -910 0 1 {name=l79 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 920 -880 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -660 0 0 {name=MKP3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l81 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l82 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l83 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -440 0 0 {name=MKP4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l85 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l86 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l87 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -220 0 0 {name=MKP5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l89 sig_type=std_logic lab=K5}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l90 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l91 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MKP6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l93 sig_type=std_logic lab=K6}
C {devices/lab_pin.sym} 880 0 0 0 {name=l94 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l95 sig_type=std_logic lab=K5}
C {devices/lab_pin.sym} 920 0 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 220 0 0 {name=MKP7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 1 {name=l97 sig_type=std_logic lab=K7}
C {devices/lab_pin.sym} 880 220 0 0 {name=l98 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 190 0 1 {name=l99 sig_type=std_logic lab=K6}
C {devices/lab_pin.sym} 920 220 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 440 0 0 {name=MKP8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l101 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 880 440 0 0 {name=l102 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 410 0 1 {name=l103 sig_type=std_logic lab=K7}
C {devices/lab_pin.sym} 920 440 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {8 in series, 0.3 uA pull-up} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 660 0 0 {name=MNK[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l105 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 880 660 0 0 {name=l106 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 690 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 660 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {2 units, outpulls the weak chain} 960 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 880 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 910 0 1 {name=l109 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 880 880 0 0 {name=l110 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 920 850 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 880 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {enable inverter} 960 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -1100 0 0 {name=MIN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1130 0 1 {name=l113 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l114 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -1070 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -1100 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {enable inverter} 1260 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -880 0 0 {name=MOFFP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -850 0 1 {name=l117 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1180 -880 0 0 {name=l118 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -910 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -880 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {MP off without IB} 1260 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -660 0 0 {name=MOFFN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -690 0 1 {name=l121 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1180 -660 0 0 {name=l122 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -660 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MN off without IB} 1260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -440 0 0 {name=MOFFP2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l125 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l126 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {MB2 off without IB} 1260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -220 0 0 {name=MOFFN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l129 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l130 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {MB1 off without IB} 1260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MOFFP3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l133 sig_type=std_logic lab=VBPH}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l134 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {PMOS sources off without IB} 1260 40 0 0 0.2 0.2 {}
T {FEEDBACK AND RESET} 1460 -1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1100 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -1130 0 1 {name=l137 sig_type=std_logic lab=INTOUT}
C {devices/lab_pin.sym} 1500 -1070 0 1 {name=l138 sig_type=std_logic lab=GP}
T {Miller, 1 pF} 1560 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -880 0 0 {name=CINT model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -910 0 1 {name=l139 sig_type=std_logic lab=INTOUT}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=l140 sig_type=std_logic lab=CALN}
T {6 pF, 2 V ramp at 1 uA} 1560 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -660 0 0 {name=MRN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -690 0 1 {name=l141 sig_type=std_logic lab=INTOUT}
C {devices/lab_pin.sym} 1480 -660 0 0 {name=l142 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l143 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1520 -660 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {reset, a few kOhm at mid-rail} 1560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -440 0 0 {name=MRP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l145 sig_type=std_logic lab=INTOUT}
C {devices/lab_pin.sym} 1480 -440 0 0 {name=l146 sig_type=std_logic lab=RST_B}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l147 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {reset, a few kOhm at mid-rail} 1560 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1500 -220 0 0 {name=RLOOP W=0.5 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 1500 -250 0 1 {name=l149 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1500 -190 0 1 {name=l150 sig_type=std_logic lab=AMP_INN}
T {metal strap, loop probe point} 1560 -180 0 0 0.2 0.2 {}
T {WIRE LOADS} 1760 -1220 0 0 0.4 0.4 {}
C {devices/capa.sym} 1800 -1100 0 0 {name=CW_INTOUT m=1 value=50f}
C {devices/lab_pin.sym} 1800 -1130 0 1 {name=l151 sig_type=std_logic lab=INTOUT}
C {devices/lab_pin.sym} 1800 -1070 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {route to comparator estimate} 1860 -1060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -880 0 0 {name=CW_CALN_ROUTE m=1 value=50f}
C {devices/lab_pin.sym} 1800 -910 0 1 {name=l153 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1800 -850 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {route to calibration switches estimate} 1860 -840 0 0 0.2 0.2 {}
