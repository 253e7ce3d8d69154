v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=RFP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=RFN}
C {opin.sym} 900 -340 0 0 {name=p3 lab=DP}
C {opin.sym} 900 -310 0 0 {name=p4 lab=DN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=IBRF}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {100 ohm match as three 300 ohm strips, so the body is 80 % of the value} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -220 0 0 0 {name=R5 W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -30 0 1 {name=l29 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -220 30 0 1 {name=l30 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -240 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {second strip of the match} -280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -440 0 0 0 {name=R6 W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -440 -30 0 1 {name=l32 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -440 30 0 1 {name=l33 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -460 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {third strip of the match} -500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=GP}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=RFP}
T {dc block, 0.8 pF, bottom plate on the pin} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l6 sig_type=std_logic lab=GN}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=RFN}
T {dc block, 0.8 pF, bottom plate on the pin} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M1 W=22 L=0.15 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l8 sig_type=std_logic lab=DP}
C {lab_pin.sym} 640 0 0 0 {name=l9 sig_type=std_logic lab=GP}
C {lab_pin.sym} 680 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {gm 5 mS at 0.5 mA} 600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M2 W=22 L=0.15 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l12 sig_type=std_logic lab=DN}
C {lab_pin.sym} 860 0 0 0 {name=l13 sig_type=std_logic lab=GN}
C {lab_pin.sym} 900 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {gm 5 mS at 0.5 mA} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M3 W=24 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l16 sig_type=std_logic lab=REFD}
C {lab_pin.sym} 1080 0 0 0 {name=l17 sig_type=std_logic lab=IBRF}
C {lab_pin.sym} 1120 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {reference, one pair device and a finger, in the pair row} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R4 W=1.41 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l20 sig_type=std_logic lab=IBRF}
C {lab_pin.sym} 0 230 0 1 {name=l21 sig_type=std_logic lab=REFD}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {drops Vds of M3 to that of M1} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 200 0 0 {name=R2 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 170 0 1 {name=l23 sig_type=std_logic lab=IBRF}
C {lab_pin.sym} 220 230 0 1 {name=l24 sig_type=std_logic lab=GP}
C {lab_pin.sym} 200 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {10 kohm, high vs gate at 2.45 GHz} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 200 0 0 {name=R3 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 170 0 1 {name=l26 sig_type=std_logic lab=IBRF}
C {lab_pin.sym} 440 230 0 1 {name=l27 sig_type=std_logic lab=GN}
C {lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {10 kohm, high vs gate at 2.45 GHz} 380 245 0 0 0.2 0.2 {}
