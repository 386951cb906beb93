v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -132 -20 132 -20 {}
L 4 -132 360 132 360 {}
L 4 -132 -20 -132 360 {}
L 4 132 -20 132 360 {}
B 5 149.5 -2.5 154.5 2.5 {name=VDD dir=inout}
B 5 149.5 17.5 154.5 22.5 {name=VDD18 dir=inout}
B 5 149.5 37.5 154.5 42.5 {name=VSS dir=inout}
B 5 149.5 57.5 154.5 62.5 {name=IREF dir=inout}
B 5 149.5 77.5 154.5 82.5 {name=IBN dir=inout}
B 5 -154.5 -2.5 -149.5 2.5 {name=SEL_A0 dir=in}
B 5 -154.5 17.5 -149.5 22.5 {name=SEL_A1 dir=in}
B 5 -154.5 37.5 -149.5 42.5 {name=SEL_A2 dir=in}
B 5 -154.5 57.5 -149.5 62.5 {name=SEL_A3 dir=in}
B 5 -154.5 77.5 -149.5 82.5 {name=SEL_B0 dir=in}
B 5 -154.5 97.5 -149.5 102.5 {name=SEL_B1 dir=in}
B 5 -154.5 117.5 -149.5 122.5 {name=SEL_B2 dir=in}
B 5 -154.5 137.5 -149.5 142.5 {name=SEL_B3 dir=in}
B 5 -154.5 157.5 -149.5 162.5 {name=SEL_C0 dir=in}
B 5 -154.5 177.5 -149.5 182.5 {name=SEL_C1 dir=in}
B 5 -154.5 197.5 -149.5 202.5 {name=SEL_C2 dir=in}
B 5 -154.5 217.5 -149.5 222.5 {name=SEL_C3 dir=in}
B 5 -154.5 237.5 -149.5 242.5 {name=S_CATH dir=in}
B 5 -154.5 257.5 -149.5 262.5 {name=S_CATH_B dir=in}
B 5 -154.5 277.5 -149.5 282.5 {name=S_CAL dir=in}
B 5 -154.5 297.5 -149.5 302.5 {name=S_CAL_B dir=in}
B 5 -154.5 317.5 -149.5 322.5 {name=F_ON dir=in}
B 5 -154.5 337.5 -149.5 342.5 {name=F_ON_B dir=in}
B 5 149.5 97.5 154.5 102.5 {name=ELEC dir=inout}
B 5 149.5 117.5 154.5 122.5 {name=CALN dir=inout}
B 5 149.5 177.5 154.5 182.5 {name=DUMP dir=inout}
B 5 149.5 137.5 154.5 142.5 {name=FEED dir=inout}
B 5 149.5 157.5 154.5 162.5 {name=VGN dir=out}
L 4 132 0 152 0 {}
T {VDD} 127 -6 0 1 0.15 0.15 {}
L 4 132 20 152 20 {}
T {VDD18} 127 14 0 1 0.15 0.15 {}
L 4 132 40 152 40 {}
T {VSS} 127 34 0 1 0.15 0.15 {}
L 4 132 60 152 60 {}
T {IREF} 127 54 0 1 0.15 0.15 {}
L 4 132 80 152 80 {}
T {IBN} 127 74 0 1 0.15 0.15 {}
L 4 -152 0 -132 0 {}
T {SEL_A0} -127 -6 0 0 0.15 0.15 {}
L 4 -152 20 -132 20 {}
T {SEL_A1} -127 14 0 0 0.15 0.15 {}
L 4 -152 40 -132 40 {}
T {SEL_A2} -127 34 0 0 0.15 0.15 {}
L 4 -152 60 -132 60 {}
T {SEL_A3} -127 54 0 0 0.15 0.15 {}
L 4 -152 80 -132 80 {}
T {SEL_B0} -127 74 0 0 0.15 0.15 {}
L 4 -152 100 -132 100 {}
T {SEL_B1} -127 94 0 0 0.15 0.15 {}
L 4 -152 120 -132 120 {}
T {SEL_B2} -127 114 0 0 0.15 0.15 {}
L 4 -152 140 -132 140 {}
T {SEL_B3} -127 134 0 0 0.15 0.15 {}
L 4 -152 160 -132 160 {}
T {SEL_C0} -127 154 0 0 0.15 0.15 {}
L 4 -152 180 -132 180 {}
T {SEL_C1} -127 174 0 0 0.15 0.15 {}
L 4 -152 200 -132 200 {}
T {SEL_C2} -127 194 0 0 0.15 0.15 {}
L 4 -152 220 -132 220 {}
T {SEL_C3} -127 214 0 0 0.15 0.15 {}
L 4 -152 240 -132 240 {}
T {S_CATH} -127 234 0 0 0.15 0.15 {}
L 4 -152 260 -132 260 {}
T {S_CATH_B} -127 254 0 0 0.15 0.15 {}
L 4 -152 280 -132 280 {}
T {S_CAL} -127 274 0 0 0.15 0.15 {}
L 4 -152 300 -132 300 {}
T {S_CAL_B} -127 294 0 0 0.15 0.15 {}
L 4 -152 320 -132 320 {}
T {F_ON} -127 314 0 0 0.15 0.15 {}
L 4 -152 340 -132 340 {}
T {F_ON_B} -127 334 0 0 0.15 0.15 {}
L 4 132 100 152 100 {}
T {ELEC} 127 94 0 1 0.15 0.15 {}
L 4 132 120 152 120 {}
T {CALN} 127 114 0 1 0.15 0.15 {}
L 4 130 180 150 180 {}
T {DUMP} 127 174 0 1 0.15 0.15 {}
L 4 132 140 152 140 {}
T {FEED} 127 134 0 1 0.15 0.15 {}
L 4 132 160 152 160 {}
T {VGN} 127 154 0 1 0.15 0.15 {}
T {@symname} -127 365 0 0 0.2 0.2 {}
T {@name} -127 -40 0 0 0.2 0.2 {}
