v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RFP dir=in}
L 7 -120 -40 -100 -40 {}
T {RFP} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RFN dir=in}
L 7 -120 0 -100 0 {}
T {RFN} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=DP dir=out}
L 7 120 -40 100 -40 {}
T {DP} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=DN dir=out}
L 7 120 0 100 0 {}
T {DN} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IBRF dir=in}
L 7 -120 40 -100 40 {}
T {IBRF} -95 34 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 120 40 100 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
T {@symname} -50 75 0 0 0.25 0.25 {}
T {@name} -50 -100 0 0 0.25 0.25 {}
