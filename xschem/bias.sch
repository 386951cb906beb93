v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS REFERENCE AND SOURCES} 160 -1100 0 0 0.4 0.4 {}
T {NMOS REFERENCE AND SINK} -20 -440 0 0 0.4 0.4 {}
T {POWER-DOWN} -300 -1100 0 0 0.4 0.4 {}
T {CALIBRATION SWITCHES} 1000 -560 0 0 0.4 0.4 {}
T {cascode diode,
sets the NMOS
cascode gates} 50 -330 0 0 0.2 0.2 {}
T {two 0.5 uA units, Vov 0.2 V,
each two 6/12 in series:
4x area, IREF sigma 1 %} 50 -100 0 0 0.2 0.2 {}
T {cascode at unit
density} 250 -330 0 0 0.2 0.2 {}
T {one unit, feeds
the PMOS reference} 250 -100 0 0 0.2 0.2 {}
T {cascode, holds the
ratio at a 2 V drain} 450 -270 0 0 0.2 0.2 {}
T {two units,
sinks 1 uA} 450 -100 0 0 0.2 0.2 {}
T {one 0.5 uA unit, two 8/12
in series: 4x area for
an IREF sigma of 1 %} 250 -900 0 0 0.2 0.2 {}
T {cascode diode in its
own well, sets the
PMOS cascode gates} 250 -620 0 0 0.2 0.2 {}
T {eight units, 4 uA} 650 -900 0 0 0.2 0.2 {}
T {cascode in its own
well, eight units} 650 -620 0 0 0.2 0.2 {}
T {two units, 1 uA} 850 -900 0 0 0.2 0.2 {}
T {cascode in its own
well, two units} 850 -620 0 0 0.2 0.2 {}
T {two units, 1 uA} 1110 -900 0 0 0.2 0.2 {}
T {cascode, two units} 1110 -620 0 0 0.2 0.2 {}
T {two units, 1 uA} 1350 -900 0 0 0.2 0.2 {}
T {cascode, two units} 1350 -620 0 0 0.2 0.2 {}
T {series switch,
Vgs 4 V} 1110 -510 0 0 0.2 0.2 {}
T {series switch,
Vgs 4 V} 1350 -510 0 0 0.2 0.2 {}
T {holds the integrator
bias at 0 V} 1110 -290 0 0 0.2 0.2 {}
T {holds the comparator
bias at 0 V} 1350 -290 0 0 0.2 0.2 {}
T {lifts the mirror
gates when down} 100 -780 0 0 0.2 0.2 {}
T {lifts the cascode
gates when down} -300 -760 0 0 0.2 0.2 {}
T {takes the bench
current when down} -300 -40 0 0 0.2 0.2 {}
T {grounds the mirror
gates when down} -180 -40 0 0 0.2 0.2 {}
T {pad route, estimate} -260 -290 0 0 0.2 0.2 {}
T {routes to the DAC
reference and the DAC,
estimates} 640 -470 0 0 0.2 0.2 {}
T {route to the source
mirror, estimate} 490 -230 0 0 0.2 0.2 {}
T {routes to the integrator
and comparator, estimates} 1160 -200 0 0 0.2 0.2 {}
N -300 120 1420 120 {lab=VSS}
N -100 -1000 1360 -1000 {lab=VDD}
N -280 -340 20 -340 {lab=IBIAS}
N 20 -290 20 -340 {lab=IBIAS}
N -20 -340 -20 -260 {lab=IBIAS}
N -20 -260 -20 -200 {lab=IBIAS}
N -20 -200 380 -200 {lab=IBIAS}
N 180 -260 180 -200 {lab=IBIAS}
N 380 -260 380 -200 {lab=IBIAS}
N 20 -230 20 -110 {lab=NB}
N -120 -140 -20 -140 {lab=NB}
N -20 -140 20 -140 {lab=NB}
N 20 -140 380 -140 {lab=NB}
N -20 -80 -20 -140 {lab=NB}
N 180 -80 180 -140 {lab=NB}
N 380 -80 380 -140 {lab=NB}
N 220 -230 220 -110 {lab=N1}
N 420 -230 420 -110 {lab=N2}
N 20 -50 20 30 {lab=NMID0}
N 220 -50 220 30 {lab=NMID1}
N 420 -50 420 30 {lab=NMID2}
N 20 -260 40 -260 {lab=VSS}
N 40 -260 40 120 {lab=VSS}
N 20 -80 40 -80 {lab=VSS}
N 220 -260 240 -260 {lab=VSS}
N 240 -260 240 120 {lab=VSS}
N 220 -80 240 -80 {lab=VSS}
N 420 -260 440 -260 {lab=VSS}
N 440 -260 440 120 {lab=VSS}
N 420 -80 440 -80 {lab=VSS}
N 420 -290 420 -320 {lab=IBP_MIR}
N 420 -320 500 -320 {lab=IBP_MIR}
N 470 -260 470 120 {lab=VSS}
N -180 -280 -180 -260 {lab=VSS}
N -240 -110 -240 -340 {lab=IBIAS}
N -240 -50 -240 120 {lab=VSS}
N -240 -80 -220 -80 {lab=VSS}
N -220 -80 -220 120 {lab=VSS}
N -280 -80 -300 -80 {lab=BIAS_ON_B}
N -120 -110 -120 -140 {lab=NB}
N -120 -50 -120 120 {lab=VSS}
N -120 -80 -100 -80 {lab=VSS}
N -100 -80 -100 120 {lab=VSS}
N -160 -80 -180 -80 {lab=BIAS_ON_B}
N 220 -610 220 -290 {lab=PC}
N 180 -640 180 -580 {lab=PC}
N 180 -580 220 -580 {lab=PC}
N 180 -640 180 -700 {lab=PC}
N -40 -700 180 -700 {lab=PC}
N 180 -700 1280 -700 {lab=PC}
N 580 -640 580 -700 {lab=PC}
N 780 -640 780 -700 {lab=PC}
N 1040 -640 1040 -700 {lab=PC}
N 1280 -640 1280 -700 {lab=PC}
N 220 -770 220 -670 {lab=PB}
N 180 -800 180 -740 {lab=PB}
N 180 -740 220 -740 {lab=PB}
N 220 -740 1280 -740 {lab=PB}
N 80 -770 80 -740 {lab=PB}
N 80 -740 180 -740 {lab=PB}
N 580 -800 580 -740 {lab=PB}
N 780 -800 780 -740 {lab=PB}
N 1040 -800 1040 -740 {lab=PB}
N 1280 -800 1280 -740 {lab=PB}
N 220 -640 240 -640 {lab=PB}
N 240 -640 240 -680 {lab=PB}
N 240 -680 220 -680 {lab=PB}
N 620 -770 620 -670 {lab=P1}
N 620 -640 640 -640 {lab=P1}
N 640 -640 640 -680 {lab=P1}
N 640 -680 620 -680 {lab=P1}
N 820 -770 820 -670 {lab=P2}
N 820 -640 840 -640 {lab=P2}
N 840 -640 840 -680 {lab=P2}
N 840 -680 820 -680 {lab=P2}
N 1080 -770 1080 -670 {lab=P3}
N 1080 -640 1100 -640 {lab=P3}
N 1100 -640 1100 -680 {lab=P3}
N 1100 -680 1080 -680 {lab=P3}
N 1320 -770 1320 -670 {lab=P4}
N 1320 -640 1340 -640 {lab=P4}
N 1340 -640 1340 -680 {lab=P4}
N 1340 -680 1320 -680 {lab=P4}
N 220 -830 220 -910 {lab=PMID0}
N 220 -800 240 -800 {lab=VDD}
N 240 -800 240 -1000 {lab=VDD}
N 620 -830 620 -910 {lab=PMID1}
N 620 -800 640 -800 {lab=VDD}
N 640 -800 640 -1000 {lab=VDD}
N 820 -830 820 -910 {lab=PMID2}
N 820 -800 840 -800 {lab=VDD}
N 840 -800 840 -1000 {lab=VDD}
N 1080 -830 1080 -910 {lab=PMID3}
N 1080 -800 1100 -800 {lab=VDD}
N 1100 -800 1100 -1000 {lab=VDD}
N 1320 -830 1320 -910 {lab=PMID4}
N 1320 -800 1340 -800 {lab=VDD}
N 1340 -800 1340 -1000 {lab=VDD}
N 80 -830 80 -1000 {lab=VDD}
N 80 -800 100 -800 {lab=VDD}
N 100 -800 100 -1000 {lab=VDD}
N 40 -800 20 -800 {lab=BIAS_ON}
N -40 -770 -40 -700 {lab=PC}
N -40 -830 -40 -1000 {lab=VDD}
N -40 -800 -20 -800 {lab=VDD}
N -20 -800 -20 -1000 {lab=VDD}
N -80 -800 -100 -800 {lab=BIAS_ON}
N 620 -610 620 -540 {lab=IREF}
N 620 -540 720 -540 {lab=IREF}
N 680 -480 680 -460 {lab=VSS}
N 820 -610 820 -540 {lab=IBN_DAC}
N 820 -540 920 -540 {lab=IBN_DAC}
N 880 -480 880 -460 {lab=VSS}
N 1080 -610 1080 -510 {lab=Q3}
N 1080 -450 1080 -330 {lab=IB_INT}
N 1080 -270 1080 120 {lab=VSS}
N 1080 -480 1100 -480 {lab=VSS}
N 1100 -480 1100 120 {lab=VSS}
N 1080 -300 1100 -300 {lab=VSS}
N 1080 -390 1180 -390 {lab=IB_INT}
N 1140 -330 1140 120 {lab=VSS}
N 1040 -480 1020 -480 {lab=CAL_ON}
N 1040 -300 1020 -300 {lab=CAL_ON_B}
N 1320 -610 1320 -510 {lab=Q4}
N 1320 -450 1320 -330 {lab=IB_CMP}
N 1320 -270 1320 120 {lab=VSS}
N 1320 -480 1340 -480 {lab=VSS}
N 1340 -480 1340 120 {lab=VSS}
N 1320 -300 1340 -300 {lab=VSS}
N 1320 -390 1420 -390 {lab=IB_CMP}
N 1380 -330 1380 120 {lab=VSS}
N 1280 -480 1260 -480 {lab=CAL_ON}
N 1280 -300 1260 -300 {lab=CAL_ON_B}
C {devices/iopin.sym} -100 -1000 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 120 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -280 -340 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -280 -620 0 0 {name=p4 lab=BIAS_ON}
C {devices/ipin.sym} -280 -580 0 0 {name=p5 lab=BIAS_ON_B}
C {devices/ipin.sym} -280 -540 0 0 {name=p6 lab=CAL_ON}
C {devices/ipin.sym} -280 -500 0 0 {name=p7 lab=CAL_ON_B}
C {devices/opin.sym} 720 -540 0 0 {name=p8 lab=IREF}
C {devices/opin.sym} 920 -540 0 0 {name=p9 lab=IBN_DAC}
C {devices/opin.sym} 500 -320 0 0 {name=p10 lab=IBP_MIR}
C {devices/opin.sym} 1180 -390 0 0 {name=p11 lab=IB_INT}
C {devices/opin.sym} 1420 -390 0 0 {name=p12 lab=IB_CMP}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l1 lab=BIAS_ON_B}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l2 lab=BIAS_ON_B}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l3 lab=BIAS_ON}
C {devices/lab_pin.sym} -100 -800 0 0 {name=l4 lab=BIAS_ON}
C {devices/lab_pin.sym} -180 -260 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l8 lab=CAL_ON}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l9 lab=CAL_ON_B}
C {devices/lab_pin.sym} 1260 -480 0 0 {name=l10 lab=CAL_ON}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l11 lab=CAL_ON_B}
C {devices/lab_wire.sym} 20 -180 0 0 {name=l12 lab=NB}
C {devices/lab_wire.sym} 220 -170 0 0 {name=l13 lab=N1}
C {devices/lab_wire.sym} 420 -170 0 0 {name=l14 lab=N2}
C {devices/lab_wire.sym} 220 -460 0 0 {name=l15 lab=PC}
C {devices/lab_wire.sym} 220 -720 0 0 {name=l16 lab=PB}
C {devices/lab_wire.sym} 620 -720 0 0 {name=l17 lab=P1}
C {devices/lab_wire.sym} 820 -720 0 0 {name=l18 lab=P2}
C {devices/lab_wire.sym} 1080 -720 0 0 {name=l19 lab=P3}
C {devices/lab_wire.sym} 1320 -720 0 0 {name=l20 lab=P4}
C {devices/lab_wire.sym} 1080 -560 0 0 {name=l21 lab=Q3}
C {devices/lab_wire.sym} 1320 -560 0 0 {name=l22 lab=Q4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -260 0 0 {name=MNC0[1:0] W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=MN0[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -260 0 0 {name=MNC1 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -80 0 0 {name=MN1 W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -260 0 0 {name=MNC2[1:0] W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=MN2[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 470 -290 0 0 {name=CW_IBP m=1 value=100f}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -260 -80 0 0 {name=MNOFF0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -80 0 0 {name=MNOFF1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} -180 -310 0 0 {name=CW_IBIAS m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -800 0 0 {name=MP0 W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -640 0 0 {name=MPC0 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -800 0 0 {name=MP1[7:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -640 0 0 {name=MPC1[7:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 680 -510 0 0 {name=CW_IREF m=1 value=100f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -800 0 0 {name=MP2[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -640 0 0 {name=MPC2[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 880 -510 0 0 {name=CW_IBN m=1 value=100f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -800 0 0 {name=MP3[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -640 0 0 {name=MPC3[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -480 0 0 {name=MNS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -300 0 0 {name=MND3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1140 -360 0 0 {name=CW_IBINT m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -800 0 0 {name=MP4[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -640 0 0 {name=MPC4[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -480 0 0 {name=MNS4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MND4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1380 -360 0 0 {name=CW_IBCMP m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -800 0 0 {name=MPOFF0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -60 -800 0 0 {name=MPOFF1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -20 -80 -20 60 {lab=NB}
N 180 -80 180 60 {lab=NB}
N 380 -80 380 60 {lab=NB}
N 20 90 20 120 {lab=VSS}
N 220 90 220 120 {lab=VSS}
N 420 90 420 120 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 220 60 240 60 {lab=VSS}
N 420 60 440 60 {lab=VSS}
N 180 -800 180 -940 {lab=PB}
N 580 -800 580 -940 {lab=PB}
N 780 -800 780 -940 {lab=PB}
N 1040 -800 1040 -940 {lab=PB}
N 1280 -800 1280 -940 {lab=PB}
N 220 -970 220 -1000 {lab=VDD}
N 620 -970 620 -1000 {lab=VDD}
N 820 -970 820 -1000 {lab=VDD}
N 1080 -970 1080 -1000 {lab=VDD}
N 1320 -970 1320 -1000 {lab=VDD}
N 220 -940 240 -940 {lab=VDD}
N 620 -940 640 -940 {lab=VDD}
N 820 -940 840 -940 {lab=VDD}
N 1080 -940 1100 -940 {lab=VDD}
N 1320 -940 1340 -940 {lab=VDD}
C {devices/lab_wire.sym} 20 0 0 0 {name=l23 lab=NMID0}
C {devices/lab_wire.sym} 220 0 0 0 {name=l24 lab=NMID1}
C {devices/lab_wire.sym} 420 0 0 0 {name=l25 lab=NMID2}
C {devices/lab_wire.sym} 220 -880 0 0 {name=l26 lab=PMID0}
C {devices/lab_wire.sym} 620 -880 0 0 {name=l27 lab=PMID1}
C {devices/lab_wire.sym} 820 -880 0 0 {name=l28 lab=PMID2}
C {devices/lab_wire.sym} 1080 -880 0 0 {name=l29 lab=PMID3}
C {devices/lab_wire.sym} 1320 -880 0 0 {name=l30 lab=PMID4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN0B[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 0 {name=MN1B W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 60 0 0 {name=MN2B[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -940 0 0 {name=MP0T W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -940 0 0 {name=MP1T[7:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -940 0 0 {name=MP2T[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -940 0 0 {name=MP3T[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -940 0 0 {name=MP4T[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
