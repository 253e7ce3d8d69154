v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=FP}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=FN}
C {opin.sym} 900 -340 0 0 {name=p3 lab=IFP}
C {opin.sym} 900 -310 0 0 {name=p4 lab=IFN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=VCMFB}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VCAS}
C {opin.sym} 900 -190 0 0 {name=p8 lab=CMS}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M7 W=416 L=1 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fixed part, 26 units of VBP diode} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M8 W=416 L=1 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l5 sig_type=std_logic lab=FN}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {fixed part, 26 units of VBP diode} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=M11 W=96 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l9 sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 460 -30 0 1 {name=l11 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {cmfb part, lvt for range at slow} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=M12 W=96 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 30 0 1 {name=l13 sig_type=std_logic lab=FN}
C {lab_pin.sym} 640 0 0 0 {name=l14 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 680 -30 0 1 {name=l15 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {cmfb part, lvt for range at slow} 600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 0 0 0 {name=R1 W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 30 0 1 {name=l18 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {degeneration, about 1 kohm} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R2 W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 30 0 1 {name=l21 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {degeneration, about 1 kohm} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M9 W=216 L=0.35 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=IFP}
C {lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 200 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {cascode, 9 units of VCAS replica} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 200 0 0 {name=M10 W=216 L=0.35 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l27 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 200 200 0 0 {name=l28 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 240 170 0 1 {name=l29 sig_type=std_logic lab=FN}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {cascode, 9 units of VCAS replica} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 200 0 0 {name=R3 W=2.85 L=41.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 170 0 1 {name=l31 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 440 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {RL 4.8 kohm, 2.85 wide for matching} 380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 200 0 0 {name=R4 W=2.85 L=41.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 170 0 1 {name=l34 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 660 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {RL 4.8 kohm, 2.85 wide for matching} 600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 170 0 1 {name=l37 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 880 230 0 1 {name=l38 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 860 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {cm sense 100 kohm} 820 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=R6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 1 {name=l40 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1100 230 0 1 {name=l41 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1080 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {cm sense 100 kohm} 1040 245 0 0 0.2 0.2 {}
