v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 240 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
T {VDD} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
T {VSS} 95 14 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=in}
T {IBIAS} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=BIAS_ON dir=in}
T {BIAS_ON} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=BIAS_ON_B dir=in}
T {BIAS_ON_B} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CAL_ON dir=in}
T {CAL_ON} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CAL_ON_B dir=in}
T {CAL_ON_B} -95 74 0 0 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=IREF dir=out}
T {IREF} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=IBN_DAC dir=out}
T {IBN_DAC} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=IBP_MIR dir=out}
T {IBP_MIR} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=IB_INT dir=out}
T {IB_INT} 95 94 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=IB_CMP dir=out}
T {IB_CMP} 95 114 0 1 0.2 0.2 {}
T {@symname} -100 -40 0 0 0.25 0.25 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
