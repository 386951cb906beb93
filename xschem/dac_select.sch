v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -60 0 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} 200 -160 0 0 {name=p2 lab=VCN}
C {devices/opin.sym} 560 -40 0 0 {name=p3 lab=CG}
C {devices/iopin.sym} -60 -120 0 1 {name=p4 lab=VDD18}
C {devices/iopin.sym} -60 120 0 1 {name=p5 lab=VSS}
T {SELECT INVERTER} -60 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static load} 40 -100 0 0 0.2 0.2 {}
N 20 -90 20 -120 {lab=VDD18}
N -60 -120 20 -120 {lab=VDD18}
N 20 -60 40 -60 {lab=VDD18}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l1 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 90 20 120 {lab=VSS}
N -60 120 20 120 {lab=VSS}
N 20 60 40 60 {lab=VSS}
C {devices/lab_pin.sym} 40 60 0 1 {name=l2 lab=VSS}
N -20 -60 -20 0 {lab=SEL}
N -20 0 -20 60 {lab=SEL}
N -60 0 -20 0 {lab=SEL}
N 20 -30 20 0 {lab=SEL_B}
N 20 0 20 30 {lab=SEL_B}
N 20 0 120 0 {lab=SEL_B}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 lab=SEL_B}
T {CASCODE GATE SWITCH} 200 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 0 {name=MNT W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {charges up to 32 cascode gates} 150 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l4 lab=SEL}
N 280 -100 300 -100 {lab=VSS}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -100 0 0 {name=MPT W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {passes VCN near 1.5 V} 400 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l6 lab=SEL_B}
N 380 -100 400 -100 {lab=VDD18}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l7 lab=VDD18}
N 200 -160 280 -160 {lab=VCN}
N 280 -160 280 -130 {lab=VCN}
N 280 -160 380 -160 {lab=VCN}
N 380 -160 380 -130 {lab=VCN}
N 280 -70 280 -40 {lab=CG}
N 280 -40 380 -40 {lab=CG}
N 380 -70 380 -40 {lab=CG}
N 380 -40 480 -40 {lab=CG}
N 480 -40 560 -40 {lab=CG}
N 480 -40 480 -10 {lab=CG}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=MND W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds the leg cascodes off} 500 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 20 0 0 {name=l8 lab=SEL_B}
N 480 20 500 20 {lab=VSS}
C {devices/lab_pin.sym} 500 20 0 1 {name=l9 lab=VSS}
N 480 50 480 80 {lab=VSS}
C {devices/lab_pin.sym} 480 80 0 0 {name=l10 lab=VSS}
