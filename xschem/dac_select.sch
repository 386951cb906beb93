v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/core/gen_sink.py. Edit the script, not this file.} 0 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=SEL}
C {devices/ipin.sym} -400 30 0 0 {name=p1 lab=VCN}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=CG}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=VDD18}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
T {SELECT INVERTER} 0 20 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPI W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=VDD18}
T {minimum inverter, static load} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 140 0 0 {name=MNI W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 110 0 1 {name=l5 sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 400 140 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter, static load} 460 180 0 0 0.2 0.2 {}
T {CASCODE GATE SWITCH} 0 360 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNT W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 510 0 1 {name=l11 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 20 480 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {charges at most 32 cascode gates} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MPT W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 1 {name=l13 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 400 480 0 0 {name=l14 sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 440 450 0 1 {name=l15 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 440 480 0 1 {name=l16 sig_type=std_logic lab=VDD18}
T {passes VCN near 1.5 V} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MND W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l17 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 820 480 0 0 {name=l18 sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 860 510 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {holds the leg cascodes off} 880 520 0 0 0.2 0.2 {}
