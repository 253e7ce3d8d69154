v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The quad replica M12 sits on R2 instead of a diode pair replica. With Vth near 0.73 V
for nfet_01v8 at L 0.15, a diode stack would put VLO near 1.7 V at ss, 1.62 V, -40 C.} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} 900 -370 0 0 {name=p2 lab=IBRF}
C {opin.sym} 900 -340 0 0 {name=p3 lab=VBP}
C {opin.sym} 900 -310 0 0 {name=p4 lab=VCAS}
C {opin.sym} 900 -280 0 0 {name=p5 lab=VLO}
C {opin.sym} 900 -250 0 0 {name=p6 lab=VCMREF}
C {opin.sym} 900 -220 0 0 {name=p7 lab=IOTA}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=IDAC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=16 L=1.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode, 10 uA} -60 45 0 0 0.2 0.2 {}
T {4 um fingers in M1 to M5 leave room for their six tracks over the one mirror row} -60 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=M2 W=16 L=1.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=PM}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 240 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA to pmos master} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M3 W=8 L=1.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 460 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {5 uA dac reference} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M4 W=32 L=1.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 680 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {20 uA to VBP diode} 600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M5 W=32 L=1.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 860 0 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 900 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20 uA to cascode replica} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6 W=8 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l21 sig_type=std_logic lab=PM}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=PM}
C {lab_pin.sym} 1120 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {pmos master, 10 uA} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 W=416 L=1 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=IBRF}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {26 VBP units, 0.5 mA to the rf_gm reference} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 200 0 0 {name=M8 W=8 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l29 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 200 200 0 0 {name=l30 sig_type=std_logic lab=PM}
C {lab_pin.sym} 240 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {10 uA to ota tail} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=M9 W=20 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l33 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 420 200 0 0 {name=l34 sig_type=std_logic lab=PM}
C {lab_pin.sym} 460 170 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {25 uA to quad replica} 380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M10 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 200 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 170 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {one finger of M7 in fold_out} 600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 230 0 1 {name=l42 sig_type=std_logic lab=CASTOP}
C {lab_pin.sym} 860 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {sets Vsd of M7, 0.4 V} 820 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=M11 W=24 L=0.35 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l44 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1080 200 0 0 {name=l45 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1120 170 0 1 {name=l46 sig_type=std_logic lab=CASTOP}
C {lab_pin.sym} 1120 200 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {one ninth of cascode M9} 1040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l48 sig_type=std_logic lab=VLO}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 20 430 0 1 {name=l50 sig_type=std_logic lab=LOREF}
C {lab_pin.sym} 20 400 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {quad replica, 1/10 of M3} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 400 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 370 0 1 {name=l52 sig_type=std_logic lab=LOREF}
C {lab_pin.sym} 220 430 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {sets pair Vds, 0.27 V at rest} 160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 400 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 430 0 1 {name=l56 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 420 400 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {half supply, 6 uA} 380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 400 0 0 {name=R4 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 370 0 1 {name=l58 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 660 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {half supply, 6 uA} 600 445 0 0 0.2 0.2 {}
