v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD18 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=out}
B 5 77.5 7.5 82.5 12.5 {name=OUT_B dir=out}
T {VDD} -55 -35 0 0 0.15 0.15 {}
T {VDD18} -55 -25 0 0 0.15 0.15 {}
T {IN} -55 -5 0 0 0.15 0.15 {}
T {VSS} -55 15 0 0 0.15 0.15 {}
T {OUT} 55 -15 0 1 0.15 0.15 {}
T {OUT_B} 55 5 0 1 0.15 0.15 {}
T {@name} -60 -55 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
