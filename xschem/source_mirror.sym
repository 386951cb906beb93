v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -118 -20 118 -20 {}
L 4 -118 400 118 400 {}
L 4 -118 -20 -118 400 {}
L 4 118 -20 118 400 {}
B 5 135.5 -2.5 140.5 2.5 {name=VDDS dir=inout}
B 5 135.5 17.5 140.5 22.5 {name=VSS dir=inout}
B 5 135.5 37.5 140.5 42.5 {name=FEED dir=inout}
B 5 135.5 57.5 140.5 62.5 {name=IBP dir=inout}
B 5 -140.5 -2.5 -135.5 2.5 {name=M_ON dir=in}
B 5 -140.5 17.5 -135.5 22.5 {name=M_ON_B dir=in}
B 5 -140.5 37.5 -135.5 42.5 {name=ANOD dir=in}
B 5 -140.5 57.5 -135.5 62.5 {name=ANOD_B dir=in}
B 5 -140.5 77.5 -135.5 82.5 {name=M_CAL dir=in}
B 5 -140.5 97.5 -135.5 102.5 {name=M_CAL_B dir=in}
B 5 -140.5 117.5 -135.5 122.5 {name=T0 dir=in}
B 5 -140.5 137.5 -135.5 142.5 {name=T0_B dir=in}
B 5 -140.5 157.5 -135.5 162.5 {name=T1 dir=in}
B 5 -140.5 177.5 -135.5 182.5 {name=T1_B dir=in}
B 5 -140.5 197.5 -135.5 202.5 {name=T2 dir=in}
B 5 -140.5 217.5 -135.5 222.5 {name=T2_B dir=in}
B 5 -140.5 237.5 -135.5 242.5 {name=T3 dir=in}
B 5 -140.5 257.5 -135.5 262.5 {name=T3_B dir=in}
B 5 -140.5 277.5 -135.5 282.5 {name=T4 dir=in}
B 5 -140.5 297.5 -135.5 302.5 {name=T4_B dir=in}
B 5 -140.5 317.5 -135.5 322.5 {name=T5 dir=in}
B 5 -140.5 337.5 -135.5 342.5 {name=T5_B dir=in}
B 5 -140.5 357.5 -135.5 362.5 {name=HALF dir=in}
B 5 -140.5 377.5 -135.5 382.5 {name=HALF_B dir=in}
B 5 135.5 77.5 140.5 82.5 {name=ELEC dir=inout}
B 5 135.5 97.5 140.5 102.5 {name=CALN dir=inout}
B 5 135.5 117.5 140.5 122.5 {name=DUMP dir=inout}
B 5 135.5 137.5 140.5 142.5 {name=BIAS_ON dir=in}
L 4 118 0 138 0 {}
T {VDDS} 113 -6 0 1 0.15 0.15 {}
L 4 118 20 138 20 {}
T {VSS} 113 14 0 1 0.15 0.15 {}
L 4 118 40 138 40 {}
T {FEED} 113 34 0 1 0.15 0.15 {}
L 4 118 60 138 60 {}
T {IBP} 113 54 0 1 0.15 0.15 {}
L 4 -138 0 -118 0 {}
T {M_ON} -113 -6 0 0 0.15 0.15 {}
L 4 -138 20 -118 20 {}
T {M_ON_B} -113 14 0 0 0.15 0.15 {}
L 4 -138 40 -118 40 {}
T {ANOD} -113 34 0 0 0.15 0.15 {}
L 4 -138 60 -118 60 {}
T {ANOD_B} -113 54 0 0 0.15 0.15 {}
L 4 -138 80 -118 80 {}
T {M_CAL} -113 74 0 0 0.15 0.15 {}
L 4 -138 100 -118 100 {}
T {M_CAL_B} -113 94 0 0 0.15 0.15 {}
L 4 -138 120 -118 120 {}
T {T0} -113 114 0 0 0.15 0.15 {}
L 4 -138 140 -118 140 {}
T {T0_B} -113 134 0 0 0.15 0.15 {}
L 4 -138 160 -118 160 {}
T {T1} -113 154 0 0 0.15 0.15 {}
L 4 -138 180 -118 180 {}
T {T1_B} -113 174 0 0 0.15 0.15 {}
L 4 -138 200 -118 200 {}
T {T2} -113 194 0 0 0.15 0.15 {}
L 4 -138 220 -118 220 {}
T {T2_B} -113 214 0 0 0.15 0.15 {}
L 4 -138 240 -118 240 {}
T {T3} -113 234 0 0 0.15 0.15 {}
L 4 -138 260 -118 260 {}
T {T3_B} -113 254 0 0 0.15 0.15 {}
L 4 -138 280 -118 280 {}
T {T4} -113 274 0 0 0.15 0.15 {}
L 4 -138 300 -118 300 {}
T {T4_B} -113 294 0 0 0.15 0.15 {}
L 4 -138 320 -118 320 {}
T {T5} -113 314 0 0 0.15 0.15 {}
L 4 -138 340 -118 340 {}
T {T5_B} -113 334 0 0 0.15 0.15 {}
L 4 -138 360 -118 360 {}
T {HALF} -113 354 0 0 0.15 0.15 {}
L 4 -138 380 -118 380 {}
T {HALF_B} -113 374 0 0 0.15 0.15 {}
L 4 118 80 138 80 {}
T {ELEC} 113 74 0 1 0.15 0.15 {}
L 4 118 100 138 100 {}
T {CALN} 113 94 0 1 0.15 0.15 {}
L 4 118 120 138 120 {}
T {DUMP} 113 114 0 1 0.15 0.15 {}
T {@symname} -113 405 0 0 0.2 0.2 {}
T {@name} -113 -40 0 0 0.2 0.2 {}
L 4 118 140 138 140 {}
T {BIAS_ON} 113 134 0 1 0.15 0.15 {}
