v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -150 100 -150 {}
L 4 -100 150 100 150 {}
L 4 -100 -150 -100 150 {}
L 4 100 -150 100 150 {}
B 5 117.5 -122.5 122.5 -117.5 {name=FP dir=inout}
L 7 120 -120 100 -120 {}
T {FP} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=FN dir=inout}
L 7 120 -80 100 -80 {}
T {FN} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=IFP dir=out}
L 7 120 -40 100 -40 {}
T {IFP} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IFN dir=out}
L 7 120 0 100 0 {}
T {IFN} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VBP dir=in}
L 7 -120 -120 -100 -120 {}
T {VBP} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VCMFB dir=in}
L 7 -120 -80 -100 -80 {}
T {VCMFB} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VCAS dir=in}
L 7 -120 -40 -100 -40 {}
T {VCAS} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=CMS dir=out}
L 7 120 40 100 40 {}
T {CMS} 95 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
L 7 120 80 100 80 {}
T {VDD} 95 74 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=VSS dir=inout}
L 7 120 120 100 120 {}
T {VSS} 95 114 0 1 0.2 0.2 {}
T {@symname} -50 155 0 0 0.25 0.25 {}
T {@name} -50 -180 0 0 0.25 0.25 {}
