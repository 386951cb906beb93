v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VDDS dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VREF dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VCP dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=DUMP dir=inout}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
T {VDDS} 95 -46 0 1 0.15 0.15 {}
T {VSS} 95 34 0 1 0.15 0.15 {}
T {VREF} -95 -26 0 0 0.15 0.15 {}
T {VCP} -95 14 0 0 0.15 0.15 {}
T {DUMP} 95 -6 0 1 0.15 0.15 {}
T {@symname} -95 65 0 0 0.2 0.2 {}
T {@name} -95 -80 0 0 0.2 0.2 {}
