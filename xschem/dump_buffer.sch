v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Holds DUMP near VREF while the mirror output is steered into it between phases, and
precharges the sink's switch node while the channel is idle. VREF is read by a gate only,
so no current flows into the reference electrode. It sinks up to the 240 uA full scale and
sources only the 1 uA pull-up, which recharges the sink node after a pulse.} -360 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} -360 -400 0 0 {name=p1 lab=VDDS}
C {devices/iopin.sym} -360 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -360 -340 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -360 -310 0 0 {name=p4 lab=VCP}
C {devices/iopin.sym} 700 80 0 0 {name=p5 lab=DUMP}
T {TAIL AND PULL-UP} -200 -440 0 0 0.3 0.3 {}
T {Copies of the mirror's VCP replica (MV1 over MV2), 1 uA each while the bias runs} -200 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MT1 W=0.42 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -360 20 -330 {lab=VDDS}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l1 lab=VDDS}
N 20 -300 40 -300 {lab=VDDS}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l2 lab=VDDS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=VCP}
N 20 -270 20 -230 {lab=TAIL_MID}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MT2 W=0.84 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -200 40 -200 {lab=VDDS}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l4 lab=VDDS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l5 lab=VCP}
N 20 -170 20 -140 {lab=TAIL}
N -120 -140 20 -140 {lab=TAIL}
N 20 -140 160 -140 {lab=TAIL}
N -120 -140 -120 -110 {lab=TAIL}
N 160 -140 160 -110 {lab=TAIL}
T {INPUT PAIR AND LOAD} -300 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -80 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {reads DUMP} -300 -90 0 0 0.2 0.2 {}
N -120 -80 -100 -80 {lab=VDDS}
C {devices/lab_pin.sym} -100 -80 0 1 {name=l6 lab=VDDS}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l7 lab=DUMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -80 0 0 {name=M2 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {reads VREF at its gate} 180 -110 0 0 0.2 0.2 {}
N 160 -80 180 -80 {lab=VDDS}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l8 lab=VDDS}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l9 lab=VREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 40 0 0 {name=M3 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror load} -300 40 0 0 0.2 0.2 {}
N -120 -50 -120 -10 {lab=NA}
N -120 -10 -120 10 {lab=NA}
N -160 40 -160 -10 {lab=NA}
N -160 -10 -120 -10 {lab=NA}
N -120 40 -100 40 {lab=VSS}
C {devices/lab_pin.sym} -100 40 0 1 {name=l10 lab=VSS}
N -120 70 -120 100 {lab=VSS}
C {devices/lab_pin.sym} -120 100 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 40 0 0 {name=M4 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -120 -10 -40 -10 {lab=NA}
N -40 -10 -40 40 {lab=NA}
N -40 40 120 40 {lab=NA}
N 160 -50 160 -10 {lab=G}
N 160 -10 160 10 {lab=G}
N 160 40 180 40 {lab=VSS}
C {devices/lab_pin.sym} 180 40 0 1 {name=l12 lab=VSS}
N 160 70 160 100 {lab=VSS}
C {devices/lab_pin.sym} 160 100 0 0 {name=l13 lab=VSS}
T {OUTPUT STAGE} 300 -230 0 0 0.3 0.3 {}
N 160 -10 380 -10 {lab=G}
N 380 -10 380 80 {lab=G}
N 380 80 380 110 {lab=G}
N 380 110 400 110 {lab=G}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 110 0 0 {name=MSINK W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {sinks 240 uA with Vgs near 1.2 V (ss)} 470 130 0 0 0.2 0.2 {}
N 440 110 460 110 {lab=VSS}
C {devices/lab_pin.sym} 460 110 0 1 {name=l14 lab=VSS}
N 440 140 440 170 {lab=VSS}
C {devices/lab_pin.sym} 440 170 0 0 {name=l15 lab=VSS}
N 440 80 440 -140 {lab=DUMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 40 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Miller, about 1.9 pF: dominant pole at G,
with the pull-up keeping MSINK conducting} 180 160 0 0 0.2 0.2 {}
N 300 70 300 80 {lab=G}
N 300 80 380 80 {lab=G}
N 300 10 300 -140 {lab=DUMP}
N 300 -140 440 -140 {lab=DUMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -300 0 0 {name=MP1 W=0.42 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {pull-up, 1 uA} 620 -310 0 0 0.2 0.2 {}
N 600 -360 600 -330 {lab=VDDS}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l16 lab=VDDS}
N 600 -300 620 -300 {lab=VDDS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l17 lab=VDDS}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l18 lab=VCP}
N 600 -270 600 -230 {lab=PULL_MID}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -200 0 0 {name=MP2 W=0.84 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -200 620 -200 {lab=VDDS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l19 lab=VDDS}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l20 lab=VCP}
N 600 -170 600 -140 {lab=DUMP}
N 440 -140 600 -140 {lab=DUMP}
N 600 -140 600 80 {lab=DUMP}
N 600 80 660 80 {lab=DUMP}
N 660 80 700 80 {lab=DUMP}
C {devices/capa.sym} 660 140 0 0 {name=CW_DUMP m=1 value=0.2p}
N 660 110 660 80 {lab=DUMP}
C {devices/lab_pin.sym} 660 170 0 0 {name=l21 lab=VSS}
T {route to both switch nodes} 680 150 0 0 0.2 0.2 {}
