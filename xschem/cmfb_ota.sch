v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=VCM}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=VREF}
C {opin.sym} 500 -220 0 0 {name=p3 lab=OUT}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=IOTA}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -200 0 0 {name=M3 W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -170 0 1 {name=l1 sig_type=std_logic lab=ND}
C {lab_pin.sym} -120 -200 0 0 {name=l2 sig_type=std_logic lab=ND}
C {lab_pin.sym} -80 -230 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {lvt, keeps ND high at slow -40 C, L=2 for matching,
two fingers each for the ABBA mirror row} -30 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M4 W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 -200 0 0 {name=l6 sig_type=std_logic lab=ND}
C {lab_pin.sym} 120 -230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matched to M3} 170 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -50 0 0 {name=M1 W=20 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l9 sig_type=std_logic lab=ND}
C {lab_pin.sym} -120 -50 0 0 {name=l10 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -80 -20 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -80 -50 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {lvt, 20/2 for gm near 0.1 mS and low offset,
two fingers for the common-centroid row} -30 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -50 0 0 {name=M2 W=20 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 -50 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 120 -20 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -50 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to M1} 170 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M6 W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l17 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} -220 100 0 0 {name=l18 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} -180 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {IOTA diode, matched to M5} -130 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M5 W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 100 0 0 {name=l22 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 120 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {wide for low Vdsat with inputs at 0.81 V} 170 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -50 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=9 spiceprefix=X}
C {lab_pin.sym} 350 -80 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 350 -20 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {8.8 pF, dominant pole of the CM loop, 55 deg at typical and cold;
nine 22 um units of the area of one 66 um plate,
as Magic generates MIM units up to 30 um} 420 -70 0 0 0.15 0.15 {}
