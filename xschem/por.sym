v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 50 0 70 0 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=VDD18 dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=VSS dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=POR_N dir=out}
T {VDD18} -45 -15 0 0 0.15 0.15 {}
T {VSS} -45 5 0 0 0.15 0.15 {}
T {POR_N} 45 -5 0 1 0.15 0.15 {}
T {@name} -50 -45 0 0 0.2 0.2 {}
T {@symname} -50 35 0 0 0.2 0.2 {}
