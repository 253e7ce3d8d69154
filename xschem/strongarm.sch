v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -1100 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -1100 -220 0 0 {name=p3 lab=CLK}
C {ipin.sym} -1100 -180 0 0 {name=p4 lab=EN}
C {ipin.sym} -1100 -140 0 0 {name=p5 lab=RST_N}
C {opin.sym} 2400 -100 0 0 {name=p6 lab=DEC}
C {iopin.sym} -1100 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1100 -20 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=18 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {36 um2, pair sigma 1.3 mV} -60 40 0 0 0.15 0.15 {}
T {four 4.5 um fingers, a pair of them in each quadrant of the common-centroid quad} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=18 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=DN}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matched to M1} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=M3 W=4 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 130 150 0 0 {name=l10 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 170 180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail switch, short for fast start} 90 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M4 W=6 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l13 sig_type=std_logic lab=QP}
C {lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=QN}
C {lab_pin.sym} 20 -120 0 1 {name=l15 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {6 um2, a third of its offset reaches the input} -60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M5 W=6 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l17 sig_type=std_logic lab=QN}
C {lab_pin.sym} 280 -150 0 0 {name=l18 sig_type=std_logic lab=QP}
C {lab_pin.sym} 320 -120 0 1 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 -150 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matched to M4} 240 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l21 sig_type=std_logic lab=QP}
C {lab_pin.sym} -20 -300 0 0 {name=l22 sig_type=std_logic lab=QN}
C {lab_pin.sym} 20 -330 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {2 um2, a twentieth of its offset reaches the input} -60 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l25 sig_type=std_logic lab=QN}
C {lab_pin.sym} 280 -300 0 0 {name=l26 sig_type=std_logic lab=QP}
C {lab_pin.sym} 320 -330 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {matched to M6} 240 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l29 sig_type=std_logic lab=QP}
C {lab_pin.sym} -220 -300 0 0 {name=l30 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -180 -330 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge, minimum length} -260 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l33 sig_type=std_logic lab=QN}
C {lab_pin.sym} 480 -300 0 0 {name=l34 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 520 -330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {precharge, minimum length} 440 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l37 sig_type=std_logic lab=DP}
C {lab_pin.sym} -220 -150 0 0 {name=l38 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -180 -180 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -150 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {precharge, minimum length} -260 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -120 0 1 {name=l41 sig_type=std_logic lab=DN}
C {lab_pin.sym} 480 -150 0 0 {name=l42 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 520 -180 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -150 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {precharge, minimum length} 440 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -270 0 1 {name=l45 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -720 -300 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -680 -330 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 -300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {nand pull-up} -760 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -550 -300 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 -270 0 1 {name=l49 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -570 -300 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} -530 -330 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -530 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {nand pull-up} -610 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -150 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -180 0 1 {name=l53 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -720 -150 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -680 -120 0 1 {name=l55 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -680 -150 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {stacked, twice unit width} -760 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -30 0 1 {name=l57 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -720 0 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} -680 30 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {stacked, twice unit width} -760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M16 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -270 0 1 {name=l61 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -420 -300 0 0 {name=l62 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -380 -330 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -300 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {drives tail and four precharge gates} -460 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l65 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -420 -150 0 0 {name=l66 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -380 -120 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -150 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {drives tail and four precharge gates} -460 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 300 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 330 0 1 {name=l69 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -720 300 0 0 {name=l70 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} -680 270 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 300 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {unit inverter} -760 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 450 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 420 0 1 {name=l73 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -720 450 0 0 {name=l74 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} -680 480 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 450 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {unit inverter} -760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 300 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 330 0 1 {name=l77 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} -520 300 0 0 {name=l78 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -480 270 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 300 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {unit inverter} -560 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 450 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 420 0 1 {name=l81 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} -520 450 0 0 {name=l82 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -480 480 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 450 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {unit inverter} -560 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M38 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l85 sig_type=std_logic lab=QPB}
C {lab_pin.sym} 780 -600 0 0 {name=l86 sig_type=std_logic lab=QP}
C {lab_pin.sym} 820 -630 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {weak, trips only after regeneration} 740 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l89 sig_type=std_logic lab=QPB}
C {lab_pin.sym} 780 -450 0 0 {name=l90 sig_type=std_logic lab=QP}
C {lab_pin.sym} 820 -420 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -450 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {trip near 0.63 V at slow} 740 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M40 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l93 sig_type=std_logic lab=QNB}
C {lab_pin.sym} 1180 -600 0 0 {name=l94 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1220 -630 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -600 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {weak, trips only after regeneration} 1140 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l97 sig_type=std_logic lab=QNB}
C {lab_pin.sym} 1180 -450 0 0 {name=l98 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1220 -420 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -450 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {trip near 0.63 V at slow} 1140 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -600 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -570 0 1 {name=l101 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 930 -600 0 0 {name=l102 sig_type=std_logic lab=QPB}
C {lab_pin.sym} 970 -630 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -600 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {unit inverter} 890 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -450 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -480 0 1 {name=l105 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 930 -450 0 0 {name=l106 sig_type=std_logic lab=QPB}
C {lab_pin.sym} 970 -420 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -450 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {unit inverter} 890 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -600 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -570 0 1 {name=l109 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1330 -600 0 0 {name=l110 sig_type=std_logic lab=QNB}
C {lab_pin.sym} 1370 -630 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -600 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {unit inverter} 1290 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -450 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -480 0 1 {name=l113 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1330 -450 0 0 {name=l114 sig_type=std_logic lab=QNB}
C {lab_pin.sym} 1370 -420 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 -450 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {unit inverter} 1290 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l117 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -300 0 0 {name=l118 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 820 -330 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {unit} 740 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -270 0 1 {name=l121 sig_type=std_logic lab=A}
C {lab_pin.sym} 930 -300 0 0 {name=l122 sig_type=std_logic lab=B}
C {lab_pin.sym} 970 -330 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -300 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {unit} 890 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l125 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -150 0 0 {name=l126 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 820 -120 0 1 {name=l127 sig_type=std_logic lab=SA}
C {lab_pin.sym} 820 -150 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {stacked, twice unit width} 740 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l129 sig_type=std_logic lab=SA}
C {lab_pin.sym} 780 0 0 0 {name=l130 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 30 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {stacked, twice unit width} 740 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l133 sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 -300 0 0 {name=l134 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1220 -330 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {unit} 1140 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -300 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -270 0 1 {name=l137 sig_type=std_logic lab=B}
C {lab_pin.sym} 1330 -300 0 0 {name=l138 sig_type=std_logic lab=A}
C {lab_pin.sym} 1370 -330 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -300 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {unit} 1290 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l141 sig_type=std_logic lab=B}
C {lab_pin.sym} 1480 -300 0 0 {name=l142 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1520 -330 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -300 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {unit} 1440 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l145 sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 -150 0 0 {name=l146 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1220 -120 0 1 {name=l147 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1220 -150 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {stack of three} 1140 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l149 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1180 0 0 0 {name=l150 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 30 0 1 {name=l151 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1220 0 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {stack of three} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M31 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l153 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1180 150 0 0 {name=l154 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1220 180 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {stack of three} 1140 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=l157 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1680 -300 0 0 {name=l158 sig_type=std_logic lab=B}
C {lab_pin.sym} 1720 -330 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -300 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {light load on latch node} 1640 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=M33 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l161 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1680 -150 0 0 {name=l162 sig_type=std_logic lab=B}
C {lab_pin.sym} 1720 -120 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -150 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {light load on latch node} 1640 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l165 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1880 -300 0 0 {name=l166 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1920 -330 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -300 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {taper x2} 1840 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 1 {name=l169 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1880 -150 0 0 {name=l170 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1920 -120 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -150 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {taper x2} 1840 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M36 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l173 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 2080 -300 0 0 {name=l174 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2120 -330 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -300 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {taper x2, drives the output net} 2040 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l177 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 2080 -150 0 0 {name=l178 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2120 -120 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -150 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {taper x2, drives the output net} 2040 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M46 W=18 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l181 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} -20 300 0 0 {name=l182 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 330 0 1 {name=l183 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 20 300 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {copy of M1 on CLKD, returns the channel charge M1 takes} -60 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M47 W=18 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l185 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 280 300 0 0 {name=l186 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 330 0 1 {name=l187 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 320 300 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {matched to M46} 240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M48 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l190 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -380 30 0 1 {name=l191 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} -380 0 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {edge set to follow the pair} -460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 150 0 0 {name=M49 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l193 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} -420 150 0 0 {name=l194 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -380 180 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 150 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {edge set to follow the pair} -460 190 0 0 0.15 0.15 {}
