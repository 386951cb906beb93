v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
B 5 137.5 -122.5 142.5 -117.5 {name=VDDS dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=FEED dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VCP dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=CG_T5 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=CG_T4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=CG_T3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=CG_T2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=CG_T1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=CG_T0 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=CG_HALF dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
B 5 -142.5 117.5 -137.5 122.5 {name=BIAS_ON dir=in}
L 4 120 -120 140 -120 {}
L 4 120 120 140 120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 120 0 140 0 {}
L 4 -140 120 -120 120 {}
T {VDDS} 115 -126 0 1 0.15 0.15 {}
T {VSS} 115 114 0 1 0.15 0.15 {}
T {FEED} -115 -106 0 0 0.15 0.15 {}
T {VCP} -115 -66 0 0 0.15 0.15 {}
T {CG_T5} -115 -26 0 0 0.15 0.15 {}
T {CG_T4} -115 -6 0 0 0.15 0.15 {}
T {CG_T3} -115 14 0 0 0.15 0.15 {}
T {CG_T2} -115 34 0 0 0.15 0.15 {}
T {CG_T1} -115 54 0 0 0.15 0.15 {}
T {CG_T0} -115 74 0 0 0.15 0.15 {}
T {CG_HALF} -115 94 0 0 0.15 0.15 {}
T {OUT} 115 -6 0 1 0.15 0.15 {}
T {BIAS_ON} -115 114 0 0 0.15 0.15 {}
T {@symname} -115 145 0 0 0.2 0.2 {}
T {@name} -115 -160 0 0 0.2 0.2 {}
