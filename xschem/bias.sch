v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS REFERENCE AND SOURCES} 320 -1100 0 0 0.4 0.4 {}
T {NMOS REFERENCE AND SINK} 60 -440 0 0 0.4 0.4 {}
T {POWER-DOWN} -300 -1100 0 0 0.4 0.4 {}
T {CALIBRATION SWITCHES} 1320 -560 0 0 0.4 0.4 {}
T {cascode diode, sets
the NMOS cascode gates} 195 -285 0 0 0.2 0.2 {}
T {two 0.5 uA units,
Vov 0.2 V} 195 -100 0 0 0.2 0.2 {}
T {in series with MN0:
four times the area,
sigma(IREF) 1 %} 195 35 0 0 0.2 0.2 {}
T {cascode at unit
density} 475 -285 0 0 0.2 0.2 {}
T {one unit, feeds the
PMOS reference} 475 -100 0 0 0.2 0.2 {}
T {in series with MN1} 475 40 0 0 0.2 0.2 {}
T {route to the source
mirror, estimate} 790 -305 0 0 0.2 0.2 {}
T {cascode, holds the
ratio at a 2 V drain} 790 -255 0 0 0.2 0.2 {}
T {two units, sinks 1 uA} 755 -100 0 0 0.2 0.2 {}
T {in series with MN2} 755 40 0 0 0.2 0.2 {}
T {pad route,
estimate} -85 -305 0 0 0.2 0.2 {}
T {MNOFF0 takes the bench current and MNOFF1
grounds the mirror gates when the bias is down} -300 140 0 0 0.2 0.2 {}
T {MPOFF1 lifts the cascode gates and
MPOFF0 the mirror gates when down} -310 -910 0 0 0.2 0.2 {}
T {one 0.5 uA unit,
two 8/12 in series} 475 -965 0 0 0.2 0.2 {}
T {four times the unit area
of a single 4/12, so
sigma(IREF) is 1 %} 475 -825 0 0 0.2 0.2 {}
T {cascode diode in its own
well, sets the PMOS
cascode gates} 475 -665 0 0 0.2 0.2 {}
T {eight units, 4 uA} 955 -965 0 0 0.2 0.2 {}
T {in series with MP1T} 955 -820 0 0 0.2 0.2 {}
T {cascode in its own
well, eight units} 955 -660 0 0 0.2 0.2 {}
T {routes to the DAC
reference and the
DAC, estimates} 935 -495 0 0 0.2 0.2 {}
T {two units, 1 uA} 1235 -965 0 0 0.2 0.2 {}
T {in series
with MP2T} 1235 -825 0 0 0.2 0.2 {}
T {cascode in its
own well, two units} 1235 -665 0 0 0.2 0.2 {}
T {two units, 1 uA} 1495 -965 0 0 0.2 0.2 {}
T {in series
with MP3T} 1495 -825 0 0 0.2 0.2 {}
T {cascode,
two units} 1495 -665 0 0 0.2 0.2 {}
T {series switch,
Vgs 4 V} 1495 -505 0 0 0.2 0.2 {}
T {holds the
integrator
bias at 0 V} 1495 -335 0 0 0.2 0.2 {}
T {two units, 1 uA} 1735 -965 0 0 0.2 0.2 {}
T {in series with MP4T} 1735 -820 0 0 0.2 0.2 {}
T {cascode, two units} 1735 -660 0 0 0.2 0.2 {}
T {series switch, Vgs 4 V} 1735 -500 0 0 0.2 0.2 {}
T {holds the comparator
bias at 0 V} 1735 -320 0 0 0.2 0.2 {}
T {routes to the integrator and
comparator, estimates} 1560 -250 0 0 0.2 0.2 {}
N -300 120 1740 120 {lab=VSS}
N -160 -1000 1680 -1000 {lab=VDD}
N -280 -340 100 -340 {lab=IBIAS}
N 100 -290 100 -340 {lab=IBIAS}
N 60 -340 60 -260 {lab=IBIAS}
N 60 -260 60 -200 {lab=IBIAS}
N 60 -200 620 -200 {lab=IBIAS}
N 340 -260 340 -200 {lab=IBIAS}
N 620 -260 620 -200 {lab=IBIAS}
N 100 -230 100 -110 {lab=NB}
N -40 -140 60 -140 {lab=NB}
N 60 -140 100 -140 {lab=NB}
N 100 -140 620 -140 {lab=NB}
N 60 -80 60 -140 {lab=NB}
N 340 -80 340 -140 {lab=NB}
N 620 -80 620 -140 {lab=NB}
N 380 -230 380 -110 {lab=N1}
N 660 -230 660 -110 {lab=N2}
N 100 -50 100 30 {lab=NMID0}
N 380 -50 380 30 {lab=NMID1}
N 660 -50 660 30 {lab=NMID2}
N 100 -260 120 -260 {lab=VSS}
N 120 -260 120 120 {lab=VSS}
N 100 -80 120 -80 {lab=VSS}
N 380 -260 400 -260 {lab=VSS}
N 400 -260 400 120 {lab=VSS}
N 380 -80 400 -80 {lab=VSS}
N 660 -260 680 -260 {lab=VSS}
N 680 -260 680 120 {lab=VSS}
N 660 -80 680 -80 {lab=VSS}
N 660 -290 660 -320 {lab=IBP_MIR}
N 660 -320 740 -320 {lab=IBP_MIR}
N 710 -260 710 120 {lab=VSS}
N -100 -280 -100 -260 {lab=VSS}
N -240 -110 -240 -340 {lab=IBIAS}
N -240 -50 -240 120 {lab=VSS}
N -240 -80 -220 -80 {lab=VSS}
N -220 -80 -220 120 {lab=VSS}
N -280 -80 -300 -80 {lab=BIAS_ON_B}
N -40 -110 -40 -140 {lab=NB}
N -40 -50 -40 120 {lab=VSS}
N -40 -80 -20 -80 {lab=VSS}
N -20 -80 -20 120 {lab=VSS}
N -80 -80 -100 -80 {lab=BIAS_ON_B}
N 380 -610 380 -290 {lab=PC}
N 340 -640 340 -580 {lab=PC}
N 340 -580 380 -580 {lab=PC}
N 340 -640 340 -700 {lab=PC}
N -80 -700 340 -700 {lab=PC}
N 340 -700 1600 -700 {lab=PC}
N 820 -640 820 -700 {lab=PC}
N 1100 -640 1100 -700 {lab=PC}
N 1360 -640 1360 -700 {lab=PC}
N 1600 -640 1600 -700 {lab=PC}
N 380 -770 380 -670 {lab=PB}
N 340 -800 340 -740 {lab=PB}
N 340 -740 380 -740 {lab=PB}
N 380 -740 1600 -740 {lab=PB}
N 160 -770 160 -740 {lab=PB}
N 160 -740 340 -740 {lab=PB}
N 820 -800 820 -740 {lab=PB}
N 1100 -800 1100 -740 {lab=PB}
N 1360 -800 1360 -740 {lab=PB}
N 1600 -800 1600 -740 {lab=PB}
N 380 -640 400 -640 {lab=PB}
N 400 -640 400 -680 {lab=PB}
N 400 -680 380 -680 {lab=PB}
N 860 -770 860 -670 {lab=P1}
N 860 -640 880 -640 {lab=P1}
N 880 -640 880 -680 {lab=P1}
N 880 -680 860 -680 {lab=P1}
N 1140 -770 1140 -670 {lab=P2}
N 1140 -640 1160 -640 {lab=P2}
N 1160 -640 1160 -680 {lab=P2}
N 1160 -680 1140 -680 {lab=P2}
N 1400 -770 1400 -670 {lab=P3}
N 1400 -640 1420 -640 {lab=P3}
N 1420 -640 1420 -680 {lab=P3}
N 1420 -680 1400 -680 {lab=P3}
N 1640 -770 1640 -670 {lab=P4}
N 1640 -640 1660 -640 {lab=P4}
N 1660 -640 1660 -680 {lab=P4}
N 1660 -680 1640 -680 {lab=P4}
N 380 -830 380 -910 {lab=PMID0}
N 380 -800 400 -800 {lab=VDD}
N 400 -800 400 -1000 {lab=VDD}
N 860 -830 860 -910 {lab=PMID1}
N 860 -800 880 -800 {lab=VDD}
N 880 -800 880 -1000 {lab=VDD}
N 1140 -830 1140 -910 {lab=PMID2}
N 1140 -800 1160 -800 {lab=VDD}
N 1160 -800 1160 -1000 {lab=VDD}
N 1400 -830 1400 -910 {lab=PMID3}
N 1400 -800 1420 -800 {lab=VDD}
N 1420 -800 1420 -1000 {lab=VDD}
N 1640 -830 1640 -910 {lab=PMID4}
N 1640 -800 1660 -800 {lab=VDD}
N 1660 -800 1660 -1000 {lab=VDD}
N 160 -830 160 -1000 {lab=VDD}
N 160 -800 180 -800 {lab=VDD}
N 180 -800 180 -1000 {lab=VDD}
N 120 -800 100 -800 {lab=BIAS_ON}
N -80 -770 -80 -700 {lab=PC}
N -80 -830 -80 -1000 {lab=VDD}
N -80 -800 -60 -800 {lab=VDD}
N -60 -800 -60 -1000 {lab=VDD}
N -120 -800 -140 -800 {lab=BIAS_ON}
N 860 -610 860 -540 {lab=IREF}
N 860 -540 960 -540 {lab=IREF}
N 920 -480 920 -460 {lab=VSS}
N 1140 -610 1140 -540 {lab=IBN_DAC}
N 1140 -540 1240 -540 {lab=IBN_DAC}
N 1200 -480 1200 -460 {lab=VSS}
N 1400 -610 1400 -510 {lab=Q3}
N 1400 -450 1400 -330 {lab=IB_INT}
N 1400 -270 1400 120 {lab=VSS}
N 1400 -480 1420 -480 {lab=VSS}
N 1420 -480 1420 120 {lab=VSS}
N 1400 -300 1420 -300 {lab=VSS}
N 1400 -390 1500 -390 {lab=IB_INT}
N 1460 -330 1460 120 {lab=VSS}
N 1360 -480 1340 -480 {lab=CAL_ON}
N 1360 -300 1340 -300 {lab=CAL_ON_B}
N 1640 -610 1640 -510 {lab=Q4}
N 1640 -450 1640 -330 {lab=IB_CMP}
N 1640 -270 1640 120 {lab=VSS}
N 1640 -480 1660 -480 {lab=VSS}
N 1660 -480 1660 120 {lab=VSS}
N 1640 -300 1660 -300 {lab=VSS}
N 1640 -390 1740 -390 {lab=IB_CMP}
N 1700 -330 1700 120 {lab=VSS}
N 1600 -480 1580 -480 {lab=CAL_ON}
N 1600 -300 1580 -300 {lab=CAL_ON_B}
C {devices/iopin.sym} -160 -1000 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 120 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -280 -340 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -280 -620 0 0 {name=p4 lab=BIAS_ON}
C {devices/ipin.sym} -280 -580 0 0 {name=p5 lab=BIAS_ON_B}
C {devices/ipin.sym} -280 -540 0 0 {name=p6 lab=CAL_ON}
C {devices/ipin.sym} -280 -500 0 0 {name=p7 lab=CAL_ON_B}
C {devices/opin.sym} 960 -540 0 0 {name=p8 lab=IREF}
C {devices/opin.sym} 1240 -540 0 0 {name=p9 lab=IBN_DAC}
C {devices/opin.sym} 740 -320 0 0 {name=p10 lab=IBP_MIR}
C {devices/opin.sym} 1500 -390 0 0 {name=p11 lab=IB_INT}
C {devices/opin.sym} 1740 -390 0 0 {name=p12 lab=IB_CMP}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l1 lab=BIAS_ON_B}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l2 lab=BIAS_ON_B}
C {devices/lab_pin.sym} 100 -800 0 0 {name=l3 lab=BIAS_ON}
C {devices/lab_pin.sym} -140 -800 0 0 {name=l4 lab=BIAS_ON}
C {devices/lab_pin.sym} -100 -260 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 920 -460 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1200 -460 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1340 -480 0 0 {name=l8 lab=CAL_ON}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l9 lab=CAL_ON_B}
C {devices/lab_pin.sym} 1580 -480 0 0 {name=l10 lab=CAL_ON}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l11 lab=CAL_ON_B}
C {devices/lab_wire.sym} 100 -180 0 0 {name=l12 lab=NB}
C {devices/lab_wire.sym} 380 -170 0 0 {name=l13 lab=N1}
C {devices/lab_wire.sym} 660 -170 0 0 {name=l14 lab=N2}
C {devices/lab_wire.sym} 380 -460 0 0 {name=l15 lab=PC}
C {devices/lab_wire.sym} 380 -720 0 0 {name=l16 lab=PB}
C {devices/lab_wire.sym} 860 -720 0 0 {name=l17 lab=P1}
C {devices/lab_wire.sym} 1140 -720 0 0 {name=l18 lab=P2}
C {devices/lab_wire.sym} 1400 -720 0 0 {name=l19 lab=P3}
C {devices/lab_wire.sym} 1640 -720 0 0 {name=l20 lab=P4}
C {devices/lab_wire.sym} 1400 -560 0 0 {name=l21 lab=Q3}
C {devices/lab_wire.sym} 1640 -560 0 0 {name=l22 lab=Q4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -260 0 0 {name=MNC0[1:0] W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -80 0 0 {name=MN0[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -260 0 0 {name=MNC1 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -80 0 0 {name=MN1 W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -260 0 0 {name=MNC2[1:0] W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -80 0 0 {name=MN2[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 710 -290 0 0 {name=CW_IBP m=1 value=100f}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -260 -80 0 0 {name=MNOFF0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -60 -80 0 0 {name=MNOFF1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} -100 -310 0 0 {name=CW_IBIAS m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -800 0 0 {name=MP0 W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -640 0 0 {name=MPC0 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -800 0 0 {name=MP1[7:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -640 0 0 {name=MPC1[7:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 920 -510 0 0 {name=CW_IREF m=1 value=100f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -800 0 0 {name=MP2[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -640 0 0 {name=MPC2[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1200 -510 0 0 {name=CW_IBN m=1 value=100f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -800 0 0 {name=MP3[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -640 0 0 {name=MPC3[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -480 0 0 {name=MNS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -300 0 0 {name=MND3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1460 -360 0 0 {name=CW_IBINT m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -800 0 0 {name=MP4[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -640 0 0 {name=MPC4[1:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -480 0 0 {name=MNS4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -300 0 0 {name=MND4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1700 -360 0 0 {name=CW_IBCMP m=1 value=50f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -800 0 0 {name=MPOFF0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -800 0 0 {name=MPOFF1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 60 -80 60 60 {lab=NB}
N 340 -80 340 60 {lab=NB}
N 620 -80 620 60 {lab=NB}
N 100 90 100 120 {lab=VSS}
N 380 90 380 120 {lab=VSS}
N 660 90 660 120 {lab=VSS}
N 100 60 120 60 {lab=VSS}
N 380 60 400 60 {lab=VSS}
N 660 60 680 60 {lab=VSS}
N 340 -800 340 -940 {lab=PB}
N 820 -800 820 -940 {lab=PB}
N 1100 -800 1100 -940 {lab=PB}
N 1360 -800 1360 -940 {lab=PB}
N 1600 -800 1600 -940 {lab=PB}
N 380 -970 380 -1000 {lab=VDD}
N 860 -970 860 -1000 {lab=VDD}
N 1140 -970 1140 -1000 {lab=VDD}
N 1400 -970 1400 -1000 {lab=VDD}
N 1640 -970 1640 -1000 {lab=VDD}
N 380 -940 400 -940 {lab=VDD}
N 860 -940 880 -940 {lab=VDD}
N 1140 -940 1160 -940 {lab=VDD}
N 1400 -940 1420 -940 {lab=VDD}
N 1640 -940 1660 -940 {lab=VDD}
C {devices/lab_wire.sym} 100 0 0 0 {name=l23 lab=NMID0}
C {devices/lab_wire.sym} 380 0 0 0 {name=l24 lab=NMID1}
C {devices/lab_wire.sym} 660 0 0 0 {name=l25 lab=NMID2}
C {devices/lab_wire.sym} 380 -880 0 0 {name=l26 lab=PMID0}
C {devices/lab_wire.sym} 860 -880 0 0 {name=l27 lab=PMID1}
C {devices/lab_wire.sym} 1140 -880 0 0 {name=l28 lab=PMID2}
C {devices/lab_wire.sym} 1400 -880 0 0 {name=l29 lab=PMID3}
C {devices/lab_wire.sym} 1640 -880 0 0 {name=l30 lab=PMID4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 60 0 0 {name=MN0B[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 60 0 0 {name=MN1B W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 60 0 0 {name=MN2B[1:0] W=6 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -940 0 0 {name=MP0T W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -940 0 0 {name=MP1T[7:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -940 0 0 {name=MP2T[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -940 0 0 {name=MP3T[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -940 0 0 {name=MP4T[1:0] W=8 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
