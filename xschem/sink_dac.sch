v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/core/gen_sink.py. Edit the script, not this file.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 30 0 0 {name=p1 lab=VDD18}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IBN}
C {devices/ipin.sym} -400 150 0 0 {name=p5 lab=SEL_A0}
C {devices/ipin.sym} -400 180 0 0 {name=p6 lab=SEL_A1}
C {devices/ipin.sym} -400 210 0 0 {name=p7 lab=SEL_A2}
C {devices/ipin.sym} -400 240 0 0 {name=p8 lab=SEL_A3}
C {devices/ipin.sym} -400 270 0 0 {name=p9 lab=SEL_B0}
C {devices/ipin.sym} -400 300 0 0 {name=p10 lab=SEL_B1}
C {devices/ipin.sym} -400 330 0 0 {name=p11 lab=SEL_B2}
C {devices/ipin.sym} -400 360 0 0 {name=p12 lab=SEL_B3}
C {devices/ipin.sym} -400 390 0 0 {name=p13 lab=SEL_C0}
C {devices/ipin.sym} -400 420 0 0 {name=p14 lab=SEL_C1}
C {devices/ipin.sym} -400 450 0 0 {name=p15 lab=SEL_C2}
C {devices/ipin.sym} -400 480 0 0 {name=p16 lab=SEL_C3}
C {devices/ipin.sym} -400 510 0 0 {name=p17 lab=S_CATH}
C {devices/ipin.sym} -400 540 0 0 {name=p18 lab=S_CATH_B}
C {devices/ipin.sym} -400 570 0 0 {name=p19 lab=S_CAL}
C {devices/ipin.sym} -400 600 0 0 {name=p20 lab=S_CAL_B}
C {devices/ipin.sym} -400 630 0 0 {name=p21 lab=F_ON}
C {devices/ipin.sym} -400 660 0 0 {name=p22 lab=F_ON_B}
C {devices/iopin.sym} -400 690 0 0 {name=p23 lab=ELEC}
C {devices/iopin.sym} -400 720 0 0 {name=p24 lab=CALN}
C {devices/iopin.sym} -400 750 0 0 {name=p25 lab=FEED}
C {devices/opin.sym} -400 780 0 0 {name=p26 lab=VGN}
T {UNIT CELLS, S AND F BRANCHES} 0 20 0 0 0.5 0.5 {}
C {xschem/dac_unit.sym} 0 140 0 0 {name=XSA0}
C {devices/lab_pin.sym} 120 140 0 1 {name=l1 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} -120 140 0 0 {name=l2 sig_type=std_logic lab=CG_A0}
C {devices/lab_pin.sym} -120 160 0 0 {name=l3 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 120 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {1 unit, bit 0 leg A} 40 180 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 420 140 0 0 {name=XSA1[1:0]}
C {devices/lab_pin.sym} 540 140 0 1 {name=l5 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 300 140 0 0 {name=l6 sig_type=std_logic lab=CG_A1}
C {devices/lab_pin.sym} 300 160 0 0 {name=l7 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 540 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2 units, bit 1 leg A} 460 180 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 840 140 0 0 {name=XSA2[3:0]}
C {devices/lab_pin.sym} 960 140 0 1 {name=l9 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 720 140 0 0 {name=l10 sig_type=std_logic lab=CG_A2}
C {devices/lab_pin.sym} 720 160 0 0 {name=l11 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 960 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {4 units, bit 2 leg A} 880 180 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1260 140 0 0 {name=XSA3[7:0]}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l13 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 1140 140 0 0 {name=l14 sig_type=std_logic lab=CG_A3}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l15 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {8 units, bit 3 leg A} 1300 180 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1680 140 0 0 {name=XSB0}
C {devices/lab_pin.sym} 1800 140 0 1 {name=l17 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 1560 140 0 0 {name=l18 sig_type=std_logic lab=CG_B0}
C {devices/lab_pin.sym} 1560 160 0 0 {name=l19 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1 unit, bit 0 leg B} 1720 180 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 2100 140 0 0 {name=XSB1[1:0]}
C {devices/lab_pin.sym} 2220 140 0 1 {name=l21 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l22 sig_type=std_logic lab=CG_B1}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l23 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {2 units, bit 1 leg B} 2140 180 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 0 400 0 0 {name=XSB2[3:0]}
C {devices/lab_pin.sym} 120 400 0 1 {name=l25 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} -120 400 0 0 {name=l26 sig_type=std_logic lab=CG_B2}
C {devices/lab_pin.sym} -120 420 0 0 {name=l27 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 120 420 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {4 units, bit 2 leg B} 40 440 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 420 400 0 0 {name=XSB3[7:0]}
C {devices/lab_pin.sym} 540 400 0 1 {name=l29 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 300 400 0 0 {name=l30 sig_type=std_logic lab=CG_B3}
C {devices/lab_pin.sym} 300 420 0 0 {name=l31 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 540 420 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {8 units, bit 3 leg B} 460 440 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 840 400 0 0 {name=XSC0[1:0]}
C {devices/lab_pin.sym} 960 400 0 1 {name=l33 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 720 400 0 0 {name=l34 sig_type=std_logic lab=CG_C0}
C {devices/lab_pin.sym} 720 420 0 0 {name=l35 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 960 420 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {2 units, bit 0 leg C} 880 440 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1260 400 0 0 {name=XSC1[3:0]}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l37 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l38 sig_type=std_logic lab=CG_C1}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l39 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {4 units, bit 1 leg C} 1300 440 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1680 400 0 0 {name=XSC2[7:0]}
C {devices/lab_pin.sym} 1800 400 0 1 {name=l41 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l42 sig_type=std_logic lab=CG_C2}
C {devices/lab_pin.sym} 1560 420 0 0 {name=l43 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1800 420 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {8 units, bit 2 leg C} 1720 440 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 2100 400 0 0 {name=XSC3[15:0]}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l45 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l46 sig_type=std_logic lab=CG_C3}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l47 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {16 units, bit 3 leg C} 2140 440 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 0 660 0 0 {name=XFA0}
C {devices/lab_pin.sym} 120 660 0 1 {name=l49 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} -120 660 0 0 {name=l50 sig_type=std_logic lab=CG_A0}
C {devices/lab_pin.sym} -120 680 0 0 {name=l51 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 120 680 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {1 unit, bit 0 leg A} 40 700 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 420 660 0 0 {name=XFA1[1:0]}
C {devices/lab_pin.sym} 540 660 0 1 {name=l53 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 300 660 0 0 {name=l54 sig_type=std_logic lab=CG_A1}
C {devices/lab_pin.sym} 300 680 0 0 {name=l55 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 540 680 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {2 units, bit 1 leg A} 460 700 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 840 660 0 0 {name=XFA2[3:0]}
C {devices/lab_pin.sym} 960 660 0 1 {name=l57 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 720 660 0 0 {name=l58 sig_type=std_logic lab=CG_A2}
C {devices/lab_pin.sym} 720 680 0 0 {name=l59 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 960 680 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {4 units, bit 2 leg A} 880 700 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1260 660 0 0 {name=XFA3[7:0]}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l61 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 1140 660 0 0 {name=l62 sig_type=std_logic lab=CG_A3}
C {devices/lab_pin.sym} 1140 680 0 0 {name=l63 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {8 units, bit 3 leg A} 1300 700 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1680 660 0 0 {name=XFB0}
C {devices/lab_pin.sym} 1800 660 0 1 {name=l65 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l66 sig_type=std_logic lab=CG_B0}
C {devices/lab_pin.sym} 1560 680 0 0 {name=l67 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1800 680 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {1 unit, bit 0 leg B} 1720 700 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 2100 660 0 0 {name=XFB1[1:0]}
C {devices/lab_pin.sym} 2220 660 0 1 {name=l69 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l70 sig_type=std_logic lab=CG_B1}
C {devices/lab_pin.sym} 1980 680 0 0 {name=l71 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 2220 680 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {2 units, bit 1 leg B} 2140 700 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 0 920 0 0 {name=XFB2[3:0]}
C {devices/lab_pin.sym} 120 920 0 1 {name=l73 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} -120 920 0 0 {name=l74 sig_type=std_logic lab=CG_B2}
C {devices/lab_pin.sym} -120 940 0 0 {name=l75 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 120 940 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {4 units, bit 2 leg B} 40 960 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 420 920 0 0 {name=XFB3[7:0]}
C {devices/lab_pin.sym} 540 920 0 1 {name=l77 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 300 920 0 0 {name=l78 sig_type=std_logic lab=CG_B3}
C {devices/lab_pin.sym} 300 940 0 0 {name=l79 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 540 940 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {8 units, bit 3 leg B} 460 960 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 840 920 0 0 {name=XFC0[1:0]}
C {devices/lab_pin.sym} 960 920 0 1 {name=l81 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 720 920 0 0 {name=l82 sig_type=std_logic lab=CG_C0}
C {devices/lab_pin.sym} 720 940 0 0 {name=l83 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 960 940 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {2 units, bit 0 leg C} 880 960 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1260 920 0 0 {name=XFC1[3:0]}
C {devices/lab_pin.sym} 1380 920 0 1 {name=l85 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l86 sig_type=std_logic lab=CG_C1}
C {devices/lab_pin.sym} 1140 940 0 0 {name=l87 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1380 940 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {4 units, bit 1 leg C} 1300 960 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 1680 920 0 0 {name=XFC2[7:0]}
C {devices/lab_pin.sym} 1800 920 0 1 {name=l89 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 1560 920 0 0 {name=l90 sig_type=std_logic lab=CG_C2}
C {devices/lab_pin.sym} 1560 940 0 0 {name=l91 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1800 940 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {8 units, bit 2 leg C} 1720 960 0 0 0.2 0.2 {}
C {xschem/dac_unit.sym} 2100 920 0 0 {name=XFC3[15:0]}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l93 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 1980 920 0 0 {name=l94 sig_type=std_logic lab=CG_C3}
C {devices/lab_pin.sym} 1980 940 0 0 {name=l95 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 2220 940 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {16 units, bit 3 leg C} 2140 960 0 0 0.2 0.2 {}
T {LEG SELECT} 0 1140 0 0 0.5 0.5 {}
C {xschem/dac_select.sym} 0 1260 0 0 {name=XSEL_A0}
C {devices/lab_pin.sym} -120 1260 0 0 {name=l97 sig_type=std_logic lab=SEL_A0}
C {devices/lab_pin.sym} -120 1280 0 0 {name=l98 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 120 1260 0 1 {name=l99 sig_type=std_logic lab=CG_A0}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l100 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 40 1300 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 420 1260 0 0 {name=XSEL_A1}
C {devices/lab_pin.sym} 300 1260 0 0 {name=l102 sig_type=std_logic lab=SEL_A1}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l103 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 540 1260 0 1 {name=l104 sig_type=std_logic lab=CG_A1}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l105 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 460 1300 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 840 1260 0 0 {name=XSEL_A2}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l107 sig_type=std_logic lab=SEL_A2}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l108 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 960 1260 0 1 {name=l109 sig_type=std_logic lab=CG_A2}
C {devices/lab_pin.sym} 960 1280 0 1 {name=l110 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 880 1300 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 1260 1260 0 0 {name=XSEL_A3}
C {devices/lab_pin.sym} 1140 1260 0 0 {name=l112 sig_type=std_logic lab=SEL_A3}
C {devices/lab_pin.sym} 1140 1280 0 0 {name=l113 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1380 1260 0 1 {name=l114 sig_type=std_logic lab=CG_A3}
C {devices/lab_pin.sym} 1380 1280 0 1 {name=l115 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 1300 1300 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 1680 1260 0 0 {name=XSEL_B0}
C {devices/lab_pin.sym} 1560 1260 0 0 {name=l117 sig_type=std_logic lab=SEL_B0}
C {devices/lab_pin.sym} 1560 1280 0 0 {name=l118 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1800 1260 0 1 {name=l119 sig_type=std_logic lab=CG_B0}
C {devices/lab_pin.sym} 1800 1280 0 1 {name=l120 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1800 1300 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 1720 1300 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 2100 1260 0 0 {name=XSEL_B1}
C {devices/lab_pin.sym} 1980 1260 0 0 {name=l122 sig_type=std_logic lab=SEL_B1}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l123 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2220 1260 0 1 {name=l124 sig_type=std_logic lab=CG_B1}
C {devices/lab_pin.sym} 2220 1280 0 1 {name=l125 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 2140 1300 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 0 1520 0 0 {name=XSEL_B2}
C {devices/lab_pin.sym} -120 1520 0 0 {name=l127 sig_type=std_logic lab=SEL_B2}
C {devices/lab_pin.sym} -120 1540 0 0 {name=l128 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 120 1520 0 1 {name=l129 sig_type=std_logic lab=CG_B2}
C {devices/lab_pin.sym} 120 1540 0 1 {name=l130 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 120 1560 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 40 1560 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 420 1520 0 0 {name=XSEL_B3}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l132 sig_type=std_logic lab=SEL_B3}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l133 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 540 1520 0 1 {name=l134 sig_type=std_logic lab=CG_B3}
C {devices/lab_pin.sym} 540 1540 0 1 {name=l135 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 460 1560 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 840 1520 0 0 {name=XSEL_C0}
C {devices/lab_pin.sym} 720 1520 0 0 {name=l137 sig_type=std_logic lab=SEL_C0}
C {devices/lab_pin.sym} 720 1540 0 0 {name=l138 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 960 1520 0 1 {name=l139 sig_type=std_logic lab=CG_C0}
C {devices/lab_pin.sym} 960 1540 0 1 {name=l140 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 960 1560 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 880 1560 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 1260 1520 0 0 {name=XSEL_C1}
C {devices/lab_pin.sym} 1140 1520 0 0 {name=l142 sig_type=std_logic lab=SEL_C1}
C {devices/lab_pin.sym} 1140 1540 0 0 {name=l143 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1380 1520 0 1 {name=l144 sig_type=std_logic lab=CG_C1}
C {devices/lab_pin.sym} 1380 1540 0 1 {name=l145 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1380 1560 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 1300 1560 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 1680 1520 0 0 {name=XSEL_C2}
C {devices/lab_pin.sym} 1560 1520 0 0 {name=l147 sig_type=std_logic lab=SEL_C2}
C {devices/lab_pin.sym} 1560 1540 0 0 {name=l148 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1800 1520 0 1 {name=l149 sig_type=std_logic lab=CG_C2}
C {devices/lab_pin.sym} 1800 1540 0 1 {name=l150 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1800 1560 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 1720 1560 0 0 0.2 0.2 {}
C {xschem/dac_select.sym} 2100 1520 0 0 {name=XSEL_C3}
C {devices/lab_pin.sym} 1980 1520 0 0 {name=l152 sig_type=std_logic lab=SEL_C3}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l153 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2220 1520 0 1 {name=l154 sig_type=std_logic lab=CG_C3}
C {devices/lab_pin.sym} 2220 1540 0 1 {name=l155 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 2220 1560 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {minimum switches, static gate} 2140 1560 0 0 0.2 0.2 {}
T {REFERENCE CELL} 0 1740 0 0 0.5 0.5 {}
C {xschem/dac_unit.sym} 0 1860 0 0 {name=XREF}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l157 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 1860 0 0 {name=l158 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -120 1880 0 0 {name=l159 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 120 1880 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {unit copy on the gate line} 40 1900 0 0 0.2 0.2 {}
T {CASCODE AND LIMITER BIAS} 0 2080 0 0 0.5 0.5 {}
T {The IBN node is VCN. MVCN runs at the unit cascode density and MVCN_LOW in triode stands for the unit drain voltage, so the units keep about 0.45 V at every corner.} 0 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2260 0 0 {name=MVCN W=2.5 L=1 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l161 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -20 2260 0 0 {name=l162 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l163 sig_type=std_logic lab=VCN_LOW}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {cascode density at 1 uA} 40 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 2260 0 0 {name=MVCN_LOW W=0.42 L=7 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l165 sig_type=std_logic lab=VCN_LOW}
C {devices/lab_pin.sym} 400 2260 0 0 {name=l166 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 440 2290 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2260 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {triode, sets unit drain near 0.45 V} 460 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2260 0 0 {name=MCOPY W=2.5 L=1 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l169 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 820 2260 0 0 {name=l170 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 860 2290 0 1 {name=l171 sig_type=std_logic lab=COPY_LOW}
C {devices/lab_pin.sym} 860 2260 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {copies IBN, 1 uA} 880 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2260 0 0 {name=MCOPY_LOW W=0.42 L=7 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l173 sig_type=std_logic lab=COPY_LOW}
C {devices/lab_pin.sym} 1240 2260 0 0 {name=l174 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1280 2290 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 2260 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {matches MVCN_LOW} 1300 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 2260 0 0 {name=MPBIAS W=4 L=4 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2290 0 1 {name=l177 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1660 2260 0 0 {name=l178 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2260 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {1 uA diode, amplifier current reference} 1720 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 2260 0 0 {name=MPMID W=4 L=4 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2290 0 1 {name=l181 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2080 2260 0 0 {name=l182 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l183 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 2260 0 1 {name=l184 sig_type=std_logic lab=VBP}
T {1 uA diode, VMID about VDD - 2 V} 2140 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2520 0 0 {name=CVCN model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l185 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {holds VCN while legs switch} 40 2560 0 0 0.2 0.2 {}
T {GATE-LINE AMPLIFIER} 0 2740 0 0 0.5 0.5 {}
T {The reference unit shares VGN with the array, and an OTA holds its cascode drain (IREF) at VCN by driving VGN. Its offset moves only that drain, so the copy stays exact. The gate line is the dominant pole and RZ with CX puts a zero at IREF, so the loop crosses over on one pole whatever the gate-line capacitance.} 0 2820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2920 0 0 {name=MTAIL W=16 L=4 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l187 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 2920 0 0 {name=l188 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {4 uA tail, slews the gate line} 40 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 2920 0 0 {name=MINA W=4 L=4 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2950 0 1 {name=l191 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 400 2920 0 0 {name=l192 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 440 2890 0 1 {name=l193 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 2920 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {moderate gm1 sets the crossover} 460 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2920 0 0 {name=MINB W=4 L=4 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 2950 0 1 {name=l195 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 820 2920 0 0 {name=l196 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 860 2890 0 1 {name=l197 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 860 2920 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {matches MINA} 880 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2920 0 0 {name=MLOADD W=4 L=4 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2890 0 1 {name=l199 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1240 2920 0 0 {name=l200 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1280 2950 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 2920 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {mirror load, long for output resistance} 1300 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 2920 0 0 {name=MLOAD W=4 L=4 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2890 0 1 {name=l203 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1660 2920 0 0 {name=l204 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1700 2950 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 2920 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {matches MLOADD} 1720 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2920 0 0 {name=RZ W=0.35 L=600 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2890 0 0 {name=l207 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2100 2950 0 0 {name=l208 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 2080 2920 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {zero near a third of crossover} 2140 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3180 0 0 {name=CX model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3150 0 0 {name=l210 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 0 3210 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {holds the zero below crossover} 40 3220 0 0 0.2 0.2 {}
T {MCLAMP1 and MCLAMP2 keep VGN under about 1.5 V while the bias is down, because the thin-oxide unit gates would otherwise float up with the output leakage.} 0 3140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 3240 0 0 {name=MCLAMP1 W=1 L=4 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 3210 0 1 {name=l212 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 400 3240 0 0 {name=l213 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 440 3270 0 1 {name=l214 sig_type=std_logic lab=CLAMP_MID}
C {devices/lab_pin.sym} 440 3240 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {under 1 nA at 0.95 V} 460 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 3240 0 0 {name=MCLAMP2 W=1 L=4 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 3210 0 1 {name=l216 sig_type=std_logic lab=CLAMP_MID}
C {devices/lab_pin.sym} 820 3240 0 0 {name=l217 sig_type=std_logic lab=CLAMP_MID}
C {devices/lab_pin.sym} 860 3270 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 3240 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {matches MCLAMP1} 880 3280 0 0 0.2 0.2 {}
T {LIMITERS AND SWITCHES} 0 3460 0 0 0.5 0.5 {}
T {S_CATH_B, S_CAL_B and F_ON are not used because each switch is a single device.} 0 3540 0 0 0.3 0.3 {}
T {Limiters hold the unit cascode drains below about VMID - 1.2 V, because the 5 V cascodes draw impact-ionisation current into the substrate above about 2.5 V.} 0 3600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3700 0 0 {name=MLIMS W=60 L=0.5 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l220 sig_type=std_logic lab=S_OUT}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l221 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 20 3730 0 1 {name=l222 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 20 3700 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {240 uA, 20 mV drop with ELEC at 0.9 V} 40 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 3700 0 0 {name=MLIMF W=60 L=0.5 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 3670 0 1 {name=l224 sig_type=std_logic lab=F_OUT}
C {devices/lab_pin.sym} 400 3700 0 0 {name=l225 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 440 3730 0 1 {name=l226 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 440 3700 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {matches MLIMS} 460 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 3700 0 0 {name=MCATH W=40 L=0.5 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 3670 0 1 {name=l228 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 820 3700 0 0 {name=l229 sig_type=std_logic lab=S_CATH}
C {devices/lab_pin.sym} 860 3730 0 1 {name=l230 sig_type=std_logic lab=S_OUT}
C {devices/lab_pin.sym} 860 3700 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {240 uA, under 20 mV drop} 880 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 3700 0 0 {name=MCAL W=40 L=0.5 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3670 0 1 {name=l232 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1240 3700 0 0 {name=l233 sig_type=std_logic lab=S_CAL}
C {devices/lab_pin.sym} 1280 3730 0 1 {name=l234 sig_type=std_logic lab=S_OUT}
C {devices/lab_pin.sym} 1280 3700 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {matches MCATH} 1300 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 3700 0 0 {name=MFEED W=60 L=0.5 model=pfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3730 0 1 {name=l236 sig_type=std_logic lab=F_OUT}
C {devices/lab_pin.sym} 1660 3700 0 0 {name=l237 sig_type=std_logic lab=F_ON_B}
C {devices/lab_pin.sym} 1700 3670 0 1 {name=l238 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1700 3700 0 1 {name=l239 sig_type=std_logic lab=VDD}
T {PMOS, FEED sits near VDD - 1.3 V} 1720 3740 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 3920 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 4040 0 0 {name=CW_VGN m=1 value=0.5p}
C {devices/lab_pin.sym} 0 4010 0 0 {name=l240 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 0 4070 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {gate line over 121 cells} 40 4080 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 4040 0 0 {name=CW_VCN m=1 value=0.3p}
C {devices/lab_pin.sym} 420 4010 0 0 {name=l242 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 420 4070 0 0 {name=l243 sig_type=std_logic lab=VSS}
T {cascode bias line} 460 4080 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 4040 0 0 {name=CW_IREF m=1 value=30f}
C {devices/lab_pin.sym} 840 4010 0 0 {name=l244 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 840 4070 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {pin wire} 880 4080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 4040 0 0 {name=CW_SCASC m=1 value=0.3p}
C {devices/lab_pin.sym} 1260 4010 0 0 {name=l246 sig_type=std_logic lab=S_CASC}
C {devices/lab_pin.sym} 1260 4070 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {S drain line over the array} 1300 4080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 4040 0 0 {name=CW_FCASC m=1 value=0.3p}
C {devices/lab_pin.sym} 1680 4010 0 0 {name=l248 sig_type=std_logic lab=F_CASC}
C {devices/lab_pin.sym} 1680 4070 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {F drain line over the array} 1720 4080 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4040 0 0 {name=CW_SOUT m=1 value=50f}
C {devices/lab_pin.sym} 2100 4010 0 0 {name=l250 sig_type=std_logic lab=S_OUT}
C {devices/lab_pin.sym} 2100 4070 0 0 {name=l251 sig_type=std_logic lab=VSS}
T {switch node} 2140 4080 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4300 0 0 {name=CW_FOUT m=1 value=50f}
C {devices/lab_pin.sym} 0 4270 0 0 {name=l252 sig_type=std_logic lab=F_OUT}
C {devices/lab_pin.sym} 0 4330 0 0 {name=l253 sig_type=std_logic lab=VSS}
T {switch node} 40 4340 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 4300 0 0 {name=CW_ELEC m=1 value=50f}
C {devices/lab_pin.sym} 420 4270 0 0 {name=l254 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 420 4330 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {pin wire} 460 4340 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 4300 0 0 {name=CW_CALN m=1 value=50f}
C {devices/lab_pin.sym} 840 4270 0 0 {name=l256 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 840 4330 0 0 {name=l257 sig_type=std_logic lab=VSS}
T {pin wire} 880 4340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 4300 0 0 {name=CW_FEED m=1 value=50f}
C {devices/lab_pin.sym} 1260 4270 0 0 {name=l258 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1260 4330 0 0 {name=l259 sig_type=std_logic lab=VSS}
T {pin wire to the mirror} 1300 4340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 4300 0 0 {name=CW_VMID m=1 value=30f}
C {devices/lab_pin.sym} 1680 4270 0 0 {name=l260 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1680 4330 0 0 {name=l261 sig_type=std_logic lab=VSS}
T {limiter gates} 1720 4340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4300 0 0 {name=CW_SEL_A0 m=1 value=20f}
C {devices/lab_pin.sym} 2100 4270 0 0 {name=l262 sig_type=std_logic lab=SEL_A0}
C {devices/lab_pin.sym} 2100 4330 0 0 {name=l263 sig_type=std_logic lab=VSS}
T {select wire from the logic} 2140 4340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4560 0 0 {name=CW_SEL_A1 m=1 value=20f}
C {devices/lab_pin.sym} 0 4530 0 0 {name=l264 sig_type=std_logic lab=SEL_A1}
C {devices/lab_pin.sym} 0 4590 0 0 {name=l265 sig_type=std_logic lab=VSS}
T {select wire from the logic} 40 4600 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 4560 0 0 {name=CW_SEL_A2 m=1 value=20f}
C {devices/lab_pin.sym} 420 4530 0 0 {name=l266 sig_type=std_logic lab=SEL_A2}
C {devices/lab_pin.sym} 420 4590 0 0 {name=l267 sig_type=std_logic lab=VSS}
T {select wire from the logic} 460 4600 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 4560 0 0 {name=CW_SEL_A3 m=1 value=20f}
C {devices/lab_pin.sym} 840 4530 0 0 {name=l268 sig_type=std_logic lab=SEL_A3}
C {devices/lab_pin.sym} 840 4590 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {select wire from the logic} 880 4600 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 4560 0 0 {name=CW_SEL_B0 m=1 value=20f}
C {devices/lab_pin.sym} 1260 4530 0 0 {name=l270 sig_type=std_logic lab=SEL_B0}
C {devices/lab_pin.sym} 1260 4590 0 0 {name=l271 sig_type=std_logic lab=VSS}
T {select wire from the logic} 1300 4600 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 4560 0 0 {name=CW_SEL_B1 m=1 value=20f}
C {devices/lab_pin.sym} 1680 4530 0 0 {name=l272 sig_type=std_logic lab=SEL_B1}
C {devices/lab_pin.sym} 1680 4590 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {select wire from the logic} 1720 4600 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4560 0 0 {name=CW_SEL_B2 m=1 value=20f}
C {devices/lab_pin.sym} 2100 4530 0 0 {name=l274 sig_type=std_logic lab=SEL_B2}
C {devices/lab_pin.sym} 2100 4590 0 0 {name=l275 sig_type=std_logic lab=VSS}
T {select wire from the logic} 2140 4600 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4820 0 0 {name=CW_SEL_B3 m=1 value=20f}
C {devices/lab_pin.sym} 0 4790 0 0 {name=l276 sig_type=std_logic lab=SEL_B3}
C {devices/lab_pin.sym} 0 4850 0 0 {name=l277 sig_type=std_logic lab=VSS}
T {select wire from the logic} 40 4860 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 4820 0 0 {name=CW_SEL_C0 m=1 value=20f}
C {devices/lab_pin.sym} 420 4790 0 0 {name=l278 sig_type=std_logic lab=SEL_C0}
C {devices/lab_pin.sym} 420 4850 0 0 {name=l279 sig_type=std_logic lab=VSS}
T {select wire from the logic} 460 4860 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 4820 0 0 {name=CW_SEL_C1 m=1 value=20f}
C {devices/lab_pin.sym} 840 4790 0 0 {name=l280 sig_type=std_logic lab=SEL_C1}
C {devices/lab_pin.sym} 840 4850 0 0 {name=l281 sig_type=std_logic lab=VSS}
T {select wire from the logic} 880 4860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 4820 0 0 {name=CW_SEL_C2 m=1 value=20f}
C {devices/lab_pin.sym} 1260 4790 0 0 {name=l282 sig_type=std_logic lab=SEL_C2}
C {devices/lab_pin.sym} 1260 4850 0 0 {name=l283 sig_type=std_logic lab=VSS}
T {select wire from the logic} 1300 4860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 4820 0 0 {name=CW_SEL_C3 m=1 value=20f}
C {devices/lab_pin.sym} 1680 4790 0 0 {name=l284 sig_type=std_logic lab=SEL_C3}
C {devices/lab_pin.sym} 1680 4850 0 0 {name=l285 sig_type=std_logic lab=VSS}
T {select wire from the logic} 1720 4860 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4820 0 0 {name=CW_S_CATH m=1 value=30f}
C {devices/lab_pin.sym} 2100 4790 0 0 {name=l286 sig_type=std_logic lab=S_CATH}
C {devices/lab_pin.sym} 2100 4850 0 0 {name=l287 sig_type=std_logic lab=VSS}
T {switch gate wire} 2140 4860 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 5080 0 0 {name=CW_S_CATH_B m=1 value=30f}
C {devices/lab_pin.sym} 0 5050 0 0 {name=l288 sig_type=std_logic lab=S_CATH_B}
C {devices/lab_pin.sym} 0 5110 0 0 {name=l289 sig_type=std_logic lab=VSS}
T {switch gate wire} 40 5120 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 5080 0 0 {name=CW_S_CAL m=1 value=30f}
C {devices/lab_pin.sym} 420 5050 0 0 {name=l290 sig_type=std_logic lab=S_CAL}
C {devices/lab_pin.sym} 420 5110 0 0 {name=l291 sig_type=std_logic lab=VSS}
T {switch gate wire} 460 5120 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 5080 0 0 {name=CW_S_CAL_B m=1 value=30f}
C {devices/lab_pin.sym} 840 5050 0 0 {name=l292 sig_type=std_logic lab=S_CAL_B}
C {devices/lab_pin.sym} 840 5110 0 0 {name=l293 sig_type=std_logic lab=VSS}
T {switch gate wire} 880 5120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 5080 0 0 {name=CW_F_ON m=1 value=30f}
C {devices/lab_pin.sym} 1260 5050 0 0 {name=l294 sig_type=std_logic lab=F_ON}
C {devices/lab_pin.sym} 1260 5110 0 0 {name=l295 sig_type=std_logic lab=VSS}
T {switch gate wire} 1300 5120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 5080 0 0 {name=CW_F_ON_B m=1 value=30f}
C {devices/lab_pin.sym} 1680 5050 0 0 {name=l296 sig_type=std_logic lab=F_ON_B}
C {devices/lab_pin.sym} 1680 5110 0 0 {name=l297 sig_type=std_logic lab=VSS}
T {switch gate wire} 1720 5120 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 5080 0 0 {name=CW_CG_A0 m=1 value=0.1p}
C {devices/lab_pin.sym} 2100 5050 0 0 {name=l298 sig_type=std_logic lab=CG_A0}
C {devices/lab_pin.sym} 2100 5110 0 0 {name=l299 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 2140 5120 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 5340 0 0 {name=CW_CG_A1 m=1 value=0.1p}
C {devices/lab_pin.sym} 0 5310 0 0 {name=l300 sig_type=std_logic lab=CG_A1}
C {devices/lab_pin.sym} 0 5370 0 0 {name=l301 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 40 5380 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 5340 0 0 {name=CW_CG_A2 m=1 value=0.1p}
C {devices/lab_pin.sym} 420 5310 0 0 {name=l302 sig_type=std_logic lab=CG_A2}
C {devices/lab_pin.sym} 420 5370 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 460 5380 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 5340 0 0 {name=CW_CG_A3 m=1 value=0.1p}
C {devices/lab_pin.sym} 840 5310 0 0 {name=l304 sig_type=std_logic lab=CG_A3}
C {devices/lab_pin.sym} 840 5370 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 880 5380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 5340 0 0 {name=CW_CG_B0 m=1 value=0.1p}
C {devices/lab_pin.sym} 1260 5310 0 0 {name=l306 sig_type=std_logic lab=CG_B0}
C {devices/lab_pin.sym} 1260 5370 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 1300 5380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 5340 0 0 {name=CW_CG_B1 m=1 value=0.1p}
C {devices/lab_pin.sym} 1680 5310 0 0 {name=l308 sig_type=std_logic lab=CG_B1}
C {devices/lab_pin.sym} 1680 5370 0 0 {name=l309 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 1720 5380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 5340 0 0 {name=CW_CG_B2 m=1 value=0.1p}
C {devices/lab_pin.sym} 2100 5310 0 0 {name=l310 sig_type=std_logic lab=CG_B2}
C {devices/lab_pin.sym} 2100 5370 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 2140 5380 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 5600 0 0 {name=CW_CG_B3 m=1 value=0.1p}
C {devices/lab_pin.sym} 0 5570 0 0 {name=l312 sig_type=std_logic lab=CG_B3}
C {devices/lab_pin.sym} 0 5630 0 0 {name=l313 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 40 5640 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 5600 0 0 {name=CW_CG_C0 m=1 value=0.1p}
C {devices/lab_pin.sym} 420 5570 0 0 {name=l314 sig_type=std_logic lab=CG_C0}
C {devices/lab_pin.sym} 420 5630 0 0 {name=l315 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 460 5640 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 5600 0 0 {name=CW_CG_C1 m=1 value=0.1p}
C {devices/lab_pin.sym} 840 5570 0 0 {name=l316 sig_type=std_logic lab=CG_C1}
C {devices/lab_pin.sym} 840 5630 0 0 {name=l317 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 880 5640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 5600 0 0 {name=CW_CG_C2 m=1 value=0.1p}
C {devices/lab_pin.sym} 1260 5570 0 0 {name=l318 sig_type=std_logic lab=CG_C2}
C {devices/lab_pin.sym} 1260 5630 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 1300 5640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 5600 0 0 {name=CW_CG_C3 m=1 value=0.1p}
C {devices/lab_pin.sym} 1680 5570 0 0 {name=l320 sig_type=std_logic lab=CG_C3}
C {devices/lab_pin.sym} 1680 5630 0 0 {name=l321 sig_type=std_logic lab=VSS}
T {leg cascode gate line} 1720 5640 0 0 0.2 0.2 {}
