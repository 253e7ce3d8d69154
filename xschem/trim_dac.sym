v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=D5 dir=in}
T {D5} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D4 dir=in}
T {D4} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D3 dir=in}
T {D3} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D2 dir=in}
T {D2} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D1 dir=in}
T {D1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D0 dir=in}
T {D0} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=HALF dir=in}
T {HALF} -55 54 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=FP dir=inout}
T {FP} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=FN dir=inout}
T {FN} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IDAC dir=inout}
T {IDAC} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
T {VDD} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {VSS} 55 14 0 1 0.2 0.2 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
