v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCM dir=in}
T {VCM} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREF dir=in}
T {VREF} -55 -6 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
T {OUT} 55 -26 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IOTA dir=in}
T {IOTA} -55 14 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
T {VDD} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {VSS} 55 14 0 1 0.2 0.2 {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
