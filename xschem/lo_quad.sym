v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=LOP dir=in}
L 7 -120 -80 -100 -80 {}
T {LOP} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=LON dir=in}
L 7 -120 -40 -100 -40 {}
T {LON} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=SP dir=inout}
L 7 120 -80 100 -80 {}
T {SP} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=SN dir=inout}
L 7 120 -40 100 -40 {}
T {SN} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OP dir=out}
L 7 120 0 100 0 {}
T {OP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ON dir=out}
L 7 120 40 100 40 {}
T {ON} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VLO dir=in}
L 7 -120 0 -100 0 {}
T {VLO} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
L 7 120 80 100 80 {}
T {VSS} 95 74 0 1 0.2 0.2 {}
T {@symname} -50 115 0 0 0.25 0.25 {}
T {@name} -50 -140 0 0 0.25 0.25 {}
