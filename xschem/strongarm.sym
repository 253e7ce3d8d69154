v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
L 7 -80 -90 -60 -90 {}
T {INP} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=INP dir=in}
L 7 -80 -65 -60 -65 {}
T {INN} -55 -71 0 0 0.2 0.2 {}
B 5 -82.5 -67.5 -77.5 -62.5 {name=INN dir=in}
L 7 -80 -40 -60 -40 {}
T {CLK} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
L 7 -80 -15 -60 -15 {}
T {EN} -55 -21 0 0 0.2 0.2 {}
B 5 -82.5 -17.5 -77.5 -12.5 {name=EN dir=in}
L 7 -80 10 -60 10 {}
T {RST_N} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RST_N dir=in}
L 7 60 0 80 0 {}
T {DEC} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=DEC dir=out}
L 7 -80 35 -60 35 {}
T {VDD} -55 29 0 0 0.2 0.2 {}
B 5 -82.5 32.5 -77.5 37.5 {name=VDD dir=inout}
L 7 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
