v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE BIAS} -1500 -260 0 0 0.4 0.4 {}
T {IBN is VCN. MVCN runs at the unit cascode density and MVCN_LOW in triode
stands for the unit drain voltage, so the units keep about 0.45 V at every corner.} -1500 -220 0 0 0.2 0.2 {}
T {GATE-LINE AMPLIFIER} -980 -260 0 0 0.4 0.4 {}
T {The reference unit in the core shares VGN with the array, and this OTA holds its cascode drain
(IREF) at VCN by driving VGN. Its offset moves only that drain, so the copy stays exact.
VGN is the dominant pole and RZ with CX puts a zero at IREF, so the loop crosses over on one pole.} -980 -220 0 0 0.2 0.2 {}
T {LEG SELECT} -200 -60 0 0 0.4 0.4 {}
T {LIMITERS AND SWITCHES} 760 -60 0 0 0.4 0.4 {}
T {Limiters hold the cascode drains below about VMID - 1.2 V, because the 5 V cascodes
draw impact-ionisation current into the substrate above about 2.5 V.
S_CATH_B, S_CAL_B and F_ON are unused: each switch is a single device.} 760 -140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1640 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1640 -270 0 0 {name=p2 lab=VDD18}
C {devices/iopin.sym} -1640 -240 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -420 70 0 0 {name=p4 lab=SEL_A0}
C {devices/ipin.sym} -420 100 0 0 {name=p5 lab=SEL_A1}
C {devices/ipin.sym} -420 130 0 0 {name=p6 lab=SEL_A2}
C {devices/ipin.sym} -420 160 0 0 {name=p7 lab=SEL_A3}
C {devices/ipin.sym} -420 190 0 0 {name=p8 lab=SEL_B0}
C {devices/ipin.sym} -420 220 0 0 {name=p9 lab=SEL_B1}
C {devices/ipin.sym} -420 250 0 0 {name=p10 lab=SEL_B2}
C {devices/ipin.sym} -420 280 0 0 {name=p11 lab=SEL_B3}
C {devices/ipin.sym} -420 310 0 0 {name=p12 lab=SEL_C0}
C {devices/ipin.sym} -420 340 0 0 {name=p13 lab=SEL_C1}
C {devices/ipin.sym} -420 370 0 0 {name=p14 lab=SEL_C2}
C {devices/ipin.sym} -420 400 0 0 {name=p15 lab=SEL_C3}
C {devices/ipin.sym} 600 -200 0 0 {name=p16 lab=S_CATH}
C {devices/ipin.sym} 600 -170 0 0 {name=p17 lab=S_CATH_B}
C {devices/ipin.sym} 600 -140 0 0 {name=p18 lab=S_CAL}
C {devices/ipin.sym} 600 -110 0 0 {name=p19 lab=S_CAL_B}
C {devices/ipin.sym} 600 -80 0 0 {name=p20 lab=F_ON}
C {devices/ipin.sym} 600 -50 0 0 {name=p21 lab=F_ON_B}
C {devices/iopin.sym} 780 -10 3 0 {name=p22 lab=ELEC}
C {devices/iopin.sym} 920 -10 3 0 {name=p23 lab=CALN}
C {devices/iopin.sym} 1080 20 3 0 {name=p24 lab=FEED}
C {devices/opin.sym} -560 50 0 0 {name=p25 lab=VGN}
C {devices/iopin.sym} 700 280 0 0 {name=p26 lab=IREF}
C {devices/iopin.sym} -1180 20 3 0 {name=p27 lab=IBN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1400 -100 0 0 {name=MPBIAS W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {1 uA diode, reference for the OTA tail} -1600 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 -130 0 1 {name=l1 lab=VDD}
N -1380 -100 -1360 -100 {lab=VDD}
C {devices/lab_pin.sym} -1360 -100 0 1 {name=l2 lab=VDD}
N -1420 -100 -1420 -70 {lab=VBP}
N -1420 -70 -1380 -70 {lab=VBP}
C {devices/lab_pin.sym} -1420 -70 0 0 {name=l0 lab=VBP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1400 0 0 0 {name=MPMID W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {1 uA diode, VMID about VDD - 2 V} -1600 -10 0 0 0.2 0.2 {}
N -1380 -70 -1380 -30 {lab=VBP}
N -1380 0 -1360 0 {lab=VBP}
C {devices/lab_pin.sym} -1360 0 0 1 {name=l3 lab=VBP}
N -1420 0 -1420 30 {lab=VMID}
N -1420 30 -1380 30 {lab=VMID}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1400 100 0 0 {name=MCOPY W=2.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {copies IBN, 1 uA} -1600 90 0 0 0.2 0.2 {}
N -1380 30 -1380 70 {lab=VMID}
N -1380 100 -1360 100 {lab=VSS}
C {devices/lab_pin.sym} -1360 100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1400 200 0 0 {name=MCOPY_LOW W=0.42 L=7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches MVCN_LOW} -1600 190 0 0 0.2 0.2 {}
N -1380 130 -1380 170 {lab=COPY_LOW}
N -1380 200 -1360 200 {lab=VSS}
C {devices/lab_pin.sym} -1360 200 0 1 {name=l5 lab=VSS}
N -1380 230 -1380 260 {lab=VSS}
C {devices/lab_pin.sym} -1380 260 0 0 {name=l6 lab=VSS}
N -1420 100 -1440 100 {lab=IBN}
N -1440 100 -1440 200 {lab=IBN}
N -1440 200 -1420 200 {lab=IBN}
C {devices/lab_pin.sym} -1440 100 0 0 {name=l7 lab=IBN}
N -1380 30 -1300 30 {lab=VMID}
C {devices/lab_pin.sym} -1300 30 0 1 {name=l8 lab=VMID}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1200 100 0 0 {name=MVCN W=2.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode density at 1 uA} -1170 90 0 0 0.2 0.2 {}
N -1180 20 -1180 70 {lab=IBN}
N -1220 100 -1220 70 {lab=IBN}
N -1220 70 -1180 70 {lab=IBN}
N -1180 100 -1160 100 {lab=VSS}
C {devices/lab_pin.sym} -1160 100 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1200 200 0 0 {name=MVCN_LOW W=0.42 L=7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {triode, unit drain near 0.45 V} -1170 210 0 0 0.2 0.2 {}
N -1180 130 -1180 170 {lab=VCN_LOW}
N -1180 200 -1160 200 {lab=VSS}
C {devices/lab_pin.sym} -1160 200 0 1 {name=l10 lab=VSS}
N -1180 230 -1180 260 {lab=VSS}
C {devices/lab_pin.sym} -1180 260 0 0 {name=l11 lab=VSS}
N -1220 200 -1240 200 {lab=IBN}
N -1240 200 -1240 70 {lab=IBN}
N -1240 70 -1220 70 {lab=IBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 150 0 0 {name=CVCN model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
T {holds VCN while legs switch} -1080 160 0 0 0.2 0.2 {}
N -1100 120 -1100 70 {lab=IBN}
N -1100 70 -1180 70 {lab=IBN}
C {devices/lab_pin.sym} -1100 180 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -100 0 0 {name=MTAIL W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {4 uA tail, slews the gate line} -760 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l13 lab=VDD}
N -780 -100 -760 -100 {lab=VDD}
C {devices/lab_pin.sym} -760 -100 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -820 -100 0 0 {name=l15 lab=VBP}
N -780 -70 -780 -50 {lab=TAIL}
N -860 -50 -780 -50 {lab=TAIL}
N -780 -50 -660 -50 {lab=TAIL}
N -860 -50 -860 -30 {lab=TAIL}
N -660 -50 -660 -30 {lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -880 0 0 0 {name=MINA W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {moderate gm sets the crossover} -1060 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 0 0 0 {name=l16 lab=IREF}
N -860 0 -840 0 {lab=VDD}
C {devices/lab_pin.sym} -840 0 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -680 0 0 0 {name=MINB W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MINA} -640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -700 0 0 0 {name=l18 lab=IBN}
N -660 0 -640 0 {lab=VDD}
C {devices/lab_pin.sym} -640 0 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -880 100 0 0 {name=MLOADD W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror load, long for output resistance} -1080 140 0 0 0.2 0.2 {}
N -860 30 -860 50 {lab=NA}
N -860 50 -860 70 {lab=NA}
N -900 50 -860 50 {lab=NA}
N -900 100 -900 50 {lab=NA}
N -860 100 -840 100 {lab=VSS}
C {devices/lab_pin.sym} -840 100 0 1 {name=l20 lab=VSS}
N -860 130 -860 160 {lab=VSS}
C {devices/lab_pin.sym} -860 160 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -680 100 0 0 {name=MLOAD W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches MLOADD} -640 140 0 0 0.2 0.2 {}
N -860 50 -780 50 {lab=NA}
N -780 50 -780 100 {lab=NA}
N -780 100 -700 100 {lab=NA}
N -660 30 -660 50 {lab=VGN}
N -660 50 -660 70 {lab=VGN}
N -660 50 -560 50 {lab=VGN}
N -660 100 -640 100 {lab=VSS}
C {devices/lab_pin.sym} -640 100 0 1 {name=l22 lab=VSS}
N -660 130 -660 160 {lab=VSS}
C {devices/lab_pin.sym} -660 160 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -960 -100 0 0 {name=RZ W=0.35 L=600 model=res_high_po mult=1 spiceprefix=X}
T {zero near a third of crossover} -1160 -80 0 0 0.2 0.2 {}
N -960 -130 -960 -160 {lab=IREF}
C {devices/lab_pin.sym} -960 -160 0 0 {name=l24 lab=IREF}
C {devices/lab_pin.sym} -980 -100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 0 0 0 {name=CX model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
T {holds the zero below crossover} -1160 -30 0 0 0.2 0.2 {}
N -960 -70 -960 -30 {lab=ZERO}
C {devices/lab_pin.sym} -960 30 0 0 {name=l26 lab=VSS}
T {MCLAMP1 and MCLAMP2 keep VGN under about 1.5 V while the bias is down,
because the thin-oxide unit gates would otherwise float up with output leakage.} -540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 100 0 0 {name=MCLAMP1 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {under 1 nA at 0.95 V} -440 90 0 0 0.2 0.2 {}
N -560 50 -460 50 {lab=VGN}
N -460 50 -460 70 {lab=VGN}
N -500 100 -500 70 {lab=VGN}
N -500 70 -460 70 {lab=VGN}
N -460 100 -440 100 {lab=VSS}
C {devices/lab_pin.sym} -440 100 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 200 0 0 {name=MCLAMP2 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches MCLAMP1} -440 190 0 0 0.2 0.2 {}
N -460 130 -460 170 {lab=CLAMP_MID}
N -500 200 -500 170 {lab=CLAMP_MID}
N -500 170 -460 170 {lab=CLAMP_MID}
N -460 200 -440 200 {lab=VSS}
C {devices/lab_pin.sym} -440 200 0 1 {name=l28 lab=VSS}
N -460 230 -460 250 {lab=VSS}
C {devices/lab_pin.sym} -460 250 0 0 {name=l29 lab=VSS}
C {xschem/dac_select.sym} 0 50 0 0 {name=XSEL_A0}
N -160 50 -120 50 {lab=SEL_A0}
C {devices/lab_pin.sym} -160 50 0 0 {name=l100 lab=SEL_A0}
N -120 70 -140 70 {lab=IBN}
C {devices/lab_pin.sym} 120 70 0 1 {name=l101 lab=VDD18}
C {devices/lab_pin.sym} 120 90 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 120 50 0 1 {name=l103 lab=CG_A0}
N 120 50 160 50 {lab=CG_A0}
N 160 50 160 200 {lab=CG_A0}
N 160 200 360 200 {lab=CG_A0}
N -140 70 -140 170 {lab=IBN}
C {xschem/dac_select.sym} 0 150 0 0 {name=XSEL_A1}
N -160 150 -120 150 {lab=SEL_A1}
C {devices/lab_pin.sym} -160 150 0 0 {name=l106 lab=SEL_A1}
N -120 170 -140 170 {lab=IBN}
C {devices/lab_pin.sym} 120 170 0 1 {name=l107 lab=VDD18}
C {devices/lab_pin.sym} 120 190 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 120 150 0 1 {name=l109 lab=CG_A1}
N 120 150 172 150 {lab=CG_A1}
N 172 150 172 220 {lab=CG_A1}
N 172 220 360 220 {lab=CG_A1}
N -140 170 -140 270 {lab=IBN}
C {xschem/dac_select.sym} 0 250 0 0 {name=XSEL_A2}
N -160 250 -120 250 {lab=SEL_A2}
C {devices/lab_pin.sym} -160 250 0 0 {name=l112 lab=SEL_A2}
N -120 270 -140 270 {lab=IBN}
C {devices/lab_pin.sym} 120 270 0 1 {name=l113 lab=VDD18}
C {devices/lab_pin.sym} 120 290 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 120 250 0 1 {name=l115 lab=CG_A2}
N 120 250 184 250 {lab=CG_A2}
N 184 250 184 240 {lab=CG_A2}
N 184 240 360 240 {lab=CG_A2}
N -140 270 -140 370 {lab=IBN}
C {xschem/dac_select.sym} 0 350 0 0 {name=XSEL_A3}
N -160 350 -120 350 {lab=SEL_A3}
C {devices/lab_pin.sym} -160 350 0 0 {name=l118 lab=SEL_A3}
N -120 370 -140 370 {lab=IBN}
C {devices/lab_pin.sym} 120 370 0 1 {name=l119 lab=VDD18}
C {devices/lab_pin.sym} 120 390 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 120 350 0 1 {name=l121 lab=CG_A3}
N 120 350 196 350 {lab=CG_A3}
N 196 350 196 260 {lab=CG_A3}
N 196 260 360 260 {lab=CG_A3}
N -140 370 -140 470 {lab=IBN}
C {xschem/dac_select.sym} 0 450 0 0 {name=XSEL_B0}
N -160 450 -120 450 {lab=SEL_B0}
C {devices/lab_pin.sym} -160 450 0 0 {name=l124 lab=SEL_B0}
N -120 470 -140 470 {lab=IBN}
C {devices/lab_pin.sym} 120 470 0 1 {name=l125 lab=VDD18}
C {devices/lab_pin.sym} 120 490 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 120 450 0 1 {name=l127 lab=CG_B0}
N 120 450 208 450 {lab=CG_B0}
N 208 450 208 300 {lab=CG_B0}
N 208 300 360 300 {lab=CG_B0}
N -140 470 -140 570 {lab=IBN}
C {xschem/dac_select.sym} 0 550 0 0 {name=XSEL_B1}
N -160 550 -120 550 {lab=SEL_B1}
C {devices/lab_pin.sym} -160 550 0 0 {name=l130 lab=SEL_B1}
N -120 570 -140 570 {lab=IBN}
C {devices/lab_pin.sym} 120 570 0 1 {name=l131 lab=VDD18}
C {devices/lab_pin.sym} 120 590 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 120 550 0 1 {name=l133 lab=CG_B1}
N 120 550 220 550 {lab=CG_B1}
N 220 550 220 320 {lab=CG_B1}
N 220 320 360 320 {lab=CG_B1}
N -140 570 -140 670 {lab=IBN}
C {xschem/dac_select.sym} 0 650 0 0 {name=XSEL_B2}
N -160 650 -120 650 {lab=SEL_B2}
C {devices/lab_pin.sym} -160 650 0 0 {name=l136 lab=SEL_B2}
N -120 670 -140 670 {lab=IBN}
C {devices/lab_pin.sym} 120 670 0 1 {name=l137 lab=VDD18}
C {devices/lab_pin.sym} 120 690 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 120 650 0 1 {name=l139 lab=CG_B2}
N 120 650 232 650 {lab=CG_B2}
N 232 650 232 340 {lab=CG_B2}
N 232 340 360 340 {lab=CG_B2}
N -140 670 -140 770 {lab=IBN}
C {xschem/dac_select.sym} 0 750 0 0 {name=XSEL_B3}
N -160 750 -120 750 {lab=SEL_B3}
C {devices/lab_pin.sym} -160 750 0 0 {name=l142 lab=SEL_B3}
N -120 770 -140 770 {lab=IBN}
C {devices/lab_pin.sym} 120 770 0 1 {name=l143 lab=VDD18}
C {devices/lab_pin.sym} 120 790 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 120 750 0 1 {name=l145 lab=CG_B3}
N 120 750 244 750 {lab=CG_B3}
N 244 750 244 360 {lab=CG_B3}
N 244 360 360 360 {lab=CG_B3}
N -140 770 -140 870 {lab=IBN}
C {xschem/dac_select.sym} 0 850 0 0 {name=XSEL_C0}
N -160 850 -120 850 {lab=SEL_C0}
C {devices/lab_pin.sym} -160 850 0 0 {name=l148 lab=SEL_C0}
N -120 870 -140 870 {lab=IBN}
C {devices/lab_pin.sym} 120 870 0 1 {name=l149 lab=VDD18}
C {devices/lab_pin.sym} 120 890 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 120 850 0 1 {name=l151 lab=CG_C0}
N 120 850 256 850 {lab=CG_C0}
N 256 850 256 400 {lab=CG_C0}
N 256 400 360 400 {lab=CG_C0}
N -140 870 -140 970 {lab=IBN}
C {xschem/dac_select.sym} 0 950 0 0 {name=XSEL_C1}
N -160 950 -120 950 {lab=SEL_C1}
C {devices/lab_pin.sym} -160 950 0 0 {name=l154 lab=SEL_C1}
N -120 970 -140 970 {lab=IBN}
C {devices/lab_pin.sym} 120 970 0 1 {name=l155 lab=VDD18}
C {devices/lab_pin.sym} 120 990 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 120 950 0 1 {name=l157 lab=CG_C1}
N 120 950 268 950 {lab=CG_C1}
N 268 950 268 420 {lab=CG_C1}
N 268 420 360 420 {lab=CG_C1}
N -140 970 -140 1070 {lab=IBN}
C {xschem/dac_select.sym} 0 1050 0 0 {name=XSEL_C2}
N -160 1050 -120 1050 {lab=SEL_C2}
C {devices/lab_pin.sym} -160 1050 0 0 {name=l160 lab=SEL_C2}
N -120 1070 -140 1070 {lab=IBN}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l161 lab=VDD18}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l163 lab=CG_C2}
N 120 1050 280 1050 {lab=CG_C2}
N 280 1050 280 440 {lab=CG_C2}
N 280 440 360 440 {lab=CG_C2}
N -140 1070 -140 1170 {lab=IBN}
C {xschem/dac_select.sym} 0 1150 0 0 {name=XSEL_C3}
N -160 1150 -120 1150 {lab=SEL_C3}
C {devices/lab_pin.sym} -160 1150 0 0 {name=l166 lab=SEL_C3}
N -120 1170 -140 1170 {lab=IBN}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l167 lab=VDD18}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 120 1150 0 1 {name=l169 lab=CG_C3}
N 120 1150 292 1150 {lab=CG_C3}
N 292 1150 292 460 {lab=CG_C3}
N 292 460 360 460 {lab=CG_C3}
C {devices/lab_pin.sym} -140 70 0 0 {name=l98 lab=IBN}
T {minimum switches, static gates:
a selected leg gets VCN on its cascode gates,
a deselected leg is held at VSS} -200 1200 0 0 0.2 0.2 {}
T {DAC CORE} 380 120 0 0 0.4 0.4 {}
C {xschem/dac_core.sym} 500 400 0 0 {name=XCORE}
C {devices/lab_pin.sym} 360 520 0 0 {name=l90 lab=VGN}
C {devices/lab_pin.sym} 360 560 0 0 {name=l91 lab=IBN}
C {devices/lab_pin.sym} 640 600 0 1 {name=l92 lab=VSS}
N 640 280 700 280 {lab=IREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 170 0 0 {name=MLIMS W=60 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {240 uA, 20 mV drop
with ELEC at 0.9 V} 620 150 0 0 0.2 0.2 {}
N 640 200 780 200 {lab=S_CASC}
C {devices/lab_pin.sym} 740 170 0 0 {name=l30 lab=VMID}
N 780 170 800 170 {lab=VSS}
C {devices/lab_pin.sym} 800 170 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 60 0 0 {name=MCATH W=40 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {240 uA, under 20 mV} 620 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 60 0 0 {name=l32 lab=S_CATH}
N 780 60 800 60 {lab=VSS}
C {devices/lab_pin.sym} 800 60 0 1 {name=l33 lab=VSS}
N 780 30 780 -10 {lab=ELEC}
N 780 90 780 115 {lab=S_OUT}
N 780 115 780 140 {lab=S_OUT}
N 780 115 920 115 {lab=S_OUT}
N 920 115 920 90 {lab=S_OUT}
C {devices/lab_pin.sym} 920 115 0 1 {name=l34 lab=S_OUT}
N 920 115 1000 115 {lab=S_OUT}
N 1000 115 1000 330 {lab=S_OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 360 0 0 {name=MPRE W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {PRECHARGE: while F is off (idle, no calibration switch closed)
S_OUT is held at DUMP, near VREF, so closing MCATH at a pulse
opening moves no stored charge from the electrode} 1040 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 360 0 0 {name=l42 lab=F_ON}
N 1000 360 1020 360 {lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l43 lab=VDD}
N 1000 390 1000 430 {lab=DUMP}
C {devices/iopin.sym} 1000 430 1 0 {name=p28 lab=DUMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 60 0 0 {name=MCAL W=40 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches MCATH} 940 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 60 0 0 {name=l35 lab=S_CAL}
N 920 60 940 60 {lab=VSS}
C {devices/lab_pin.sym} 940 60 0 1 {name=l36 lab=VSS}
N 920 30 920 -10 {lab=CALN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 210 0 0 {name=MLIMF W=60 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches MLIMS} 1110 220 0 0 0.2 0.2 {}
N 640 240 1080 240 {lab=F_CASC}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l37 lab=VMID}
N 1080 210 1100 210 {lab=VSS}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 110 0 0 {name=MFEED W=60 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {PMOS, FEED sits near VDD - 1.3 V} 1110 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 110 0 0 {name=l39 lab=F_ON_B}
N 1080 110 1100 110 {lab=VDD}
C {devices/lab_pin.sym} 1100 110 0 1 {name=l40 lab=VDD}
N 1080 140 1080 160 {lab=F_OUT}
N 1080 160 1080 180 {lab=F_OUT}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l41 lab=F_OUT}
N 1080 80 1080 20 {lab=FEED}
T {WIRE LOADS} -1500 1180 0 0 0.4 0.4 {}
T {Estimates for the routes between blocks: gates of the leg selects and switches
from the level shifters, the cascode-gate lines to the core, and pin wires.} -1500 1220 0 0 0.2 0.2 {}
C {devices/capa.sym} -1500 1330 0 0 {name=CW_VCN m=1 value=0.3p}
C {devices/lab_pin.sym} -1500 1300 0 0 {name=lc0 lab=IBN}
C {devices/lab_pin.sym} -1500 1360 0 0 {name=lc1 lab=VSS}
C {devices/capa.sym} -1400 1330 0 0 {name=CW_IREF m=1 value=30f}
C {devices/lab_pin.sym} -1400 1300 0 0 {name=lc2 lab=IREF}
C {devices/lab_pin.sym} -1400 1360 0 0 {name=lc3 lab=VSS}
C {devices/capa.sym} -1300 1330 0 0 {name=CW_SOUT m=1 value=50f}
C {devices/lab_pin.sym} -1300 1300 0 0 {name=lc4 lab=S_OUT}
C {devices/lab_pin.sym} -1300 1360 0 0 {name=lc5 lab=VSS}
C {devices/capa.sym} -1200 1330 0 0 {name=CW_FOUT m=1 value=50f}
C {devices/lab_pin.sym} -1200 1300 0 0 {name=lc6 lab=F_OUT}
C {devices/lab_pin.sym} -1200 1360 0 0 {name=lc7 lab=VSS}
C {devices/capa.sym} -1100 1330 0 0 {name=CW_ELEC m=1 value=50f}
C {devices/lab_pin.sym} -1100 1300 0 0 {name=lc8 lab=ELEC}
C {devices/lab_pin.sym} -1100 1360 0 0 {name=lc9 lab=VSS}
C {devices/capa.sym} -1000 1330 0 0 {name=CW_CALN m=1 value=50f}
C {devices/lab_pin.sym} -1000 1300 0 0 {name=lc10 lab=CALN}
C {devices/lab_pin.sym} -1000 1360 0 0 {name=lc11 lab=VSS}
C {devices/capa.sym} -900 1330 0 0 {name=CW_FEED m=1 value=50f}
C {devices/lab_pin.sym} -900 1300 0 0 {name=lc12 lab=FEED}
C {devices/lab_pin.sym} -900 1360 0 0 {name=lc13 lab=VSS}
C {devices/capa.sym} -800 1330 0 0 {name=CW_VMID m=1 value=30f}
C {devices/lab_pin.sym} -800 1300 0 0 {name=lc14 lab=VMID}
C {devices/lab_pin.sym} -800 1360 0 0 {name=lc15 lab=VSS}
C {devices/capa.sym} -700 1330 0 0 {name=CW_SEL_A0 m=1 value=20f}
C {devices/lab_pin.sym} -700 1300 0 0 {name=lc16 lab=SEL_A0}
C {devices/lab_pin.sym} -700 1360 0 0 {name=lc17 lab=VSS}
C {devices/capa.sym} -600 1330 0 0 {name=CW_SEL_A1 m=1 value=20f}
C {devices/lab_pin.sym} -600 1300 0 0 {name=lc18 lab=SEL_A1}
C {devices/lab_pin.sym} -600 1360 0 0 {name=lc19 lab=VSS}
C {devices/capa.sym} -500 1330 0 0 {name=CW_SEL_A2 m=1 value=20f}
C {devices/lab_pin.sym} -500 1300 0 0 {name=lc20 lab=SEL_A2}
C {devices/lab_pin.sym} -500 1360 0 0 {name=lc21 lab=VSS}
C {devices/capa.sym} -400 1330 0 0 {name=CW_SEL_A3 m=1 value=20f}
C {devices/lab_pin.sym} -400 1300 0 0 {name=lc22 lab=SEL_A3}
C {devices/lab_pin.sym} -400 1360 0 0 {name=lc23 lab=VSS}
C {devices/capa.sym} -300 1330 0 0 {name=CW_SEL_B0 m=1 value=20f}
C {devices/lab_pin.sym} -300 1300 0 0 {name=lc24 lab=SEL_B0}
C {devices/lab_pin.sym} -300 1360 0 0 {name=lc25 lab=VSS}
C {devices/capa.sym} -200 1330 0 0 {name=CW_SEL_B1 m=1 value=20f}
C {devices/lab_pin.sym} -200 1300 0 0 {name=lc26 lab=SEL_B1}
C {devices/lab_pin.sym} -200 1360 0 0 {name=lc27 lab=VSS}
C {devices/capa.sym} -100 1330 0 0 {name=CW_SEL_B2 m=1 value=20f}
C {devices/lab_pin.sym} -100 1300 0 0 {name=lc28 lab=SEL_B2}
C {devices/lab_pin.sym} -100 1360 0 0 {name=lc29 lab=VSS}
C {devices/capa.sym} 0 1330 0 0 {name=CW_SEL_B3 m=1 value=20f}
C {devices/lab_pin.sym} 0 1300 0 0 {name=lc30 lab=SEL_B3}
C {devices/lab_pin.sym} 0 1360 0 0 {name=lc31 lab=VSS}
C {devices/capa.sym} 100 1330 0 0 {name=CW_SEL_C0 m=1 value=20f}
C {devices/lab_pin.sym} 100 1300 0 0 {name=lc32 lab=SEL_C0}
C {devices/lab_pin.sym} 100 1360 0 0 {name=lc33 lab=VSS}
C {devices/capa.sym} 200 1330 0 0 {name=CW_SEL_C1 m=1 value=20f}
C {devices/lab_pin.sym} 200 1300 0 0 {name=lc34 lab=SEL_C1}
C {devices/lab_pin.sym} 200 1360 0 0 {name=lc35 lab=VSS}
C {devices/capa.sym} 300 1330 0 0 {name=CW_SEL_C2 m=1 value=20f}
C {devices/lab_pin.sym} 300 1300 0 0 {name=lc36 lab=SEL_C2}
C {devices/lab_pin.sym} 300 1360 0 0 {name=lc37 lab=VSS}
C {devices/capa.sym} 400 1330 0 0 {name=CW_SEL_C3 m=1 value=20f}
C {devices/lab_pin.sym} 400 1300 0 0 {name=lc38 lab=SEL_C3}
C {devices/lab_pin.sym} 400 1360 0 0 {name=lc39 lab=VSS}
C {devices/capa.sym} -1500 1490 0 0 {name=CW_S_CATH m=1 value=30f}
C {devices/lab_pin.sym} -1500 1460 0 0 {name=lc40 lab=S_CATH}
C {devices/lab_pin.sym} -1500 1520 0 0 {name=lc41 lab=VSS}
C {devices/capa.sym} -1400 1490 0 0 {name=CW_S_CATH_B m=1 value=30f}
C {devices/lab_pin.sym} -1400 1460 0 0 {name=lc42 lab=S_CATH_B}
C {devices/lab_pin.sym} -1400 1520 0 0 {name=lc43 lab=VSS}
C {devices/capa.sym} -1300 1490 0 0 {name=CW_S_CAL m=1 value=30f}
C {devices/lab_pin.sym} -1300 1460 0 0 {name=lc44 lab=S_CAL}
C {devices/lab_pin.sym} -1300 1520 0 0 {name=lc45 lab=VSS}
C {devices/capa.sym} -1200 1490 0 0 {name=CW_S_CAL_B m=1 value=30f}
C {devices/lab_pin.sym} -1200 1460 0 0 {name=lc46 lab=S_CAL_B}
C {devices/lab_pin.sym} -1200 1520 0 0 {name=lc47 lab=VSS}
C {devices/capa.sym} -1100 1490 0 0 {name=CW_F_ON m=1 value=30f}
C {devices/lab_pin.sym} -1100 1460 0 0 {name=lc48 lab=F_ON}
C {devices/lab_pin.sym} -1100 1520 0 0 {name=lc49 lab=VSS}
C {devices/capa.sym} -1000 1490 0 0 {name=CW_F_ON_B m=1 value=30f}
C {devices/lab_pin.sym} -1000 1460 0 0 {name=lc50 lab=F_ON_B}
C {devices/lab_pin.sym} -1000 1520 0 0 {name=lc51 lab=VSS}
C {devices/capa.sym} -900 1490 0 0 {name=CW_CG_A0 m=1 value=0.1p}
C {devices/lab_pin.sym} -900 1460 0 0 {name=lc52 lab=CG_A0}
C {devices/lab_pin.sym} -900 1520 0 0 {name=lc53 lab=VSS}
C {devices/capa.sym} -800 1490 0 0 {name=CW_CG_A1 m=1 value=0.1p}
C {devices/lab_pin.sym} -800 1460 0 0 {name=lc54 lab=CG_A1}
C {devices/lab_pin.sym} -800 1520 0 0 {name=lc55 lab=VSS}
C {devices/capa.sym} -700 1490 0 0 {name=CW_CG_A2 m=1 value=0.1p}
C {devices/lab_pin.sym} -700 1460 0 0 {name=lc56 lab=CG_A2}
C {devices/lab_pin.sym} -700 1520 0 0 {name=lc57 lab=VSS}
C {devices/capa.sym} -600 1490 0 0 {name=CW_CG_A3 m=1 value=0.1p}
C {devices/lab_pin.sym} -600 1460 0 0 {name=lc58 lab=CG_A3}
C {devices/lab_pin.sym} -600 1520 0 0 {name=lc59 lab=VSS}
C {devices/capa.sym} -500 1490 0 0 {name=CW_CG_B0 m=1 value=0.1p}
C {devices/lab_pin.sym} -500 1460 0 0 {name=lc60 lab=CG_B0}
C {devices/lab_pin.sym} -500 1520 0 0 {name=lc61 lab=VSS}
C {devices/capa.sym} -400 1490 0 0 {name=CW_CG_B1 m=1 value=0.1p}
C {devices/lab_pin.sym} -400 1460 0 0 {name=lc62 lab=CG_B1}
C {devices/lab_pin.sym} -400 1520 0 0 {name=lc63 lab=VSS}
C {devices/capa.sym} -300 1490 0 0 {name=CW_CG_B2 m=1 value=0.1p}
C {devices/lab_pin.sym} -300 1460 0 0 {name=lc64 lab=CG_B2}
C {devices/lab_pin.sym} -300 1520 0 0 {name=lc65 lab=VSS}
C {devices/capa.sym} -200 1490 0 0 {name=CW_CG_B3 m=1 value=0.1p}
C {devices/lab_pin.sym} -200 1460 0 0 {name=lc66 lab=CG_B3}
C {devices/lab_pin.sym} -200 1520 0 0 {name=lc67 lab=VSS}
C {devices/capa.sym} -100 1490 0 0 {name=CW_CG_C0 m=1 value=0.1p}
C {devices/lab_pin.sym} -100 1460 0 0 {name=lc68 lab=CG_C0}
C {devices/lab_pin.sym} -100 1520 0 0 {name=lc69 lab=VSS}
C {devices/capa.sym} 0 1490 0 0 {name=CW_CG_C1 m=1 value=0.1p}
C {devices/lab_pin.sym} 0 1460 0 0 {name=lc70 lab=CG_C1}
C {devices/lab_pin.sym} 0 1520 0 0 {name=lc71 lab=VSS}
C {devices/capa.sym} 100 1490 0 0 {name=CW_CG_C2 m=1 value=0.1p}
C {devices/lab_pin.sym} 100 1460 0 0 {name=lc72 lab=CG_C2}
C {devices/lab_pin.sym} 100 1520 0 0 {name=lc73 lab=VSS}
C {devices/capa.sym} 200 1490 0 0 {name=CW_CG_C3 m=1 value=0.1p}
C {devices/lab_pin.sym} 200 1460 0 0 {name=lc74 lab=CG_C3}
C {devices/lab_pin.sym} 200 1520 0 0 {name=lc75 lab=VSS}
