v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 -100 170 100 170 {}
L 4 -100 -170 -100 170 {}
L 4 100 -170 100 170 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=IREF dir=in}
L 7 -120 -140 -100 -140 {}
T {IREF} -95 -146 0 0 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=IBRF dir=out}
L 7 120 -140 100 -140 {}
T {IBRF} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=VBP dir=out}
L 7 120 -100 100 -100 {}
T {VBP} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VCAS dir=out}
L 7 120 -60 100 -60 {}
T {VCAS} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VLO dir=out}
L 7 120 -20 100 -20 {}
T {VLO} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VCMREF dir=out}
L 7 120 20 100 20 {}
T {VCMREF} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IOTA dir=out}
L 7 120 60 100 60 {}
T {IOTA} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IDAC dir=in}
L 7 -120 -100 -100 -100 {}
T {IDAC} -95 -106 0 0 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=VDD dir=inout}
L 7 120 100 100 100 {}
T {VDD} 95 94 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=VSS dir=inout}
L 7 120 140 100 140 {}
T {VSS} 95 134 0 1 0.2 0.2 {}
T {@symname} -50 175 0 0 0.25 0.25 {}
T {@name} -50 -200 0 0 0.25 0.25 {}
