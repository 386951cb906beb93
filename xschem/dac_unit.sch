v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/core/gen_sink.py. Edit the script, not this file.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=OUT}
C {devices/ipin.sym} -400 30 0 0 {name=p1 lab=CG}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=VSS}
T {UNIT CELL} 0 20 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MU W=4 L=20 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l1 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {4 uA at Vov 0.4 V, sigma(I) 0.17 %} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 140 0 0 {name=MC W=10 L=1 model=nfet_g5v0d10v5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 110 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 140 0 0 {name=l6 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 440 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {weak inversion at 4 uA, saturated from 0.15 V} 460 180 0 0 0.2 0.2 {}
