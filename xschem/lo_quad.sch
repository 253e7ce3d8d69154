v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=LOP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=LON}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=SP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=SN}
C {opin.sym} 900 -280 0 0 {name=p5 lab=OP}
C {opin.sym} 900 -250 0 0 {name=p6 lab=ON}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VLO}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=GLP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=LOP}
T {lo coupling, 0.8 pF, bottom plate on the pin} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=GLN}
C {lab_pin.sym} 220 30 0 1 {name=l4 sig_type=std_logic lab=LON}
T {lo coupling, 0.8 pF, bottom plate on the pin} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=GLP}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {20 kohm gate bias} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 0 0 0 {name=R2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -30 0 1 {name=l8 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=GLN}
C {lab_pin.sym} 640 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {20 kohm gate bias} 600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=M3 W=20 L=0.15 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l11 sig_type=std_logic lab=OP}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=GLP}
C {lab_pin.sym} 900 30 0 1 {name=l13 sig_type=std_logic lab=SP}
C {lab_pin.sym} 900 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {switch, low vt for headroom} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M4 W=20 L=0.15 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l15 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=GLN}
C {lab_pin.sym} 1120 30 0 1 {name=l17 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1120 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {switch, low vt for headroom} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5 W=20 L=0.15 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=GLN}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {switch, low vt for headroom} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 200 0 0 {name=M6 W=20 L=0.15 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l23 sig_type=std_logic lab=ON}
C {lab_pin.sym} 200 200 0 0 {name=l24 sig_type=std_logic lab=GLP}
C {lab_pin.sym} 240 230 0 1 {name=l25 sig_type=std_logic lab=SN}
C {lab_pin.sym} 240 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {switch, low vt for headroom} 160 245 0 0 0.2 0.2 {}
