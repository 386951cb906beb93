v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -220 120 -220 {}
L 4 -120 220 120 220 {}
L 4 -120 -220 -120 220 {}
L 4 120 -220 120 220 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=CG_A0 dir=in}
B 5 -142.5 -182.5 -137.5 -177.5 {name=CG_A1 dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=CG_A2 dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=CG_A3 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=CG_B0 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CG_B1 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CG_B2 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CG_B3 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=CG_C0 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=CG_C1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=CG_C2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=CG_C3 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=VGN dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=VCN dir=in}
B 5 137.5 -202.5 142.5 -197.5 {name=S_CASC dir=out}
B 5 137.5 -162.5 142.5 -157.5 {name=F_CASC dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=IREF dir=inout}
B 5 137.5 197.5 142.5 202.5 {name=VSS dir=inout}
L 4 -140 -200 -120 -200 {}
L 4 -140 -180 -120 -180 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 120 -120 120 {}
L 4 -140 160 -120 160 {}
L 4 120 -200 140 -200 {}
L 4 120 -160 140 -160 {}
L 4 120 -120 140 -120 {}
L 4 120 200 140 200 {}
T {CG_A0} -115 -206 0 0 0.15 0.15 {}
T {CG_A1} -115 -186 0 0 0.15 0.15 {}
T {CG_A2} -115 -166 0 0 0.15 0.15 {}
T {CG_A3} -115 -146 0 0 0.15 0.15 {}
T {CG_B0} -115 -106 0 0 0.15 0.15 {}
T {CG_B1} -115 -86 0 0 0.15 0.15 {}
T {CG_B2} -115 -66 0 0 0.15 0.15 {}
T {CG_B3} -115 -46 0 0 0.15 0.15 {}
T {CG_C0} -115 -6 0 0 0.15 0.15 {}
T {CG_C1} -115 14 0 0 0.15 0.15 {}
T {CG_C2} -115 34 0 0 0.15 0.15 {}
T {CG_C3} -115 54 0 0 0.15 0.15 {}
T {VGN} -115 114 0 0 0.15 0.15 {}
T {VCN} -115 154 0 0 0.15 0.15 {}
T {S_CASC} 115 -206 0 1 0.15 0.15 {}
T {F_CASC} 115 -166 0 1 0.15 0.15 {}
T {IREF} 115 -126 0 1 0.15 0.15 {}
T {VSS} 115 194 0 1 0.15 0.15 {}
T {@symname} -115 225 0 0 0.2 0.2 {}
T {@name} -115 -240 0 0 0.2 0.2 {}
