# types out strongarm.sch and strongarm.sym from the device list below
import os
import sys

SCH = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "strongarm.sch")
SYM = SCH[:-4] + ".sym"

# name, model, D, G, S, B, W, L, nf, x, y, note
devices = [
    # input pair and tail
    ("M1", "nfet_01v8_lvt", "DP", "INP", "TAIL", "VSS", 18, 2, 2, 0, 0, "36 um2, pair sigma 1.3 mV"),
    ("M2", "nfet_01v8_lvt", "DN", "INN", "TAIL", "VSS", 18, 2, 2, 300, 0, "matched to M1"),
    ("M3", "nfet_01v8", "TAIL", "CLKI", "VSS", "VSS", 4, 0.15, 2, 150, 150, "tail switch, short for fast start"),
    # regenerative latch
    ("M4", "nfet_01v8", "QP", "QN", "DP", "VSS", 6, 1, 1, 0, -150, "6 um2, a third of its offset reaches the input"),
    ("M5", "nfet_01v8", "QN", "QP", "DN", "VSS", 6, 1, 1, 300, -150, "matched to M4"),
    ("M6", "pfet_01v8", "QP", "QN", "VDD", "VDD", 4, 0.5, 1, 0, -300, "2 um2, a twentieth of its offset reaches the input"),
    ("M7", "pfet_01v8", "QN", "QP", "VDD", "VDD", 4, 0.5, 1, 300, -300, "matched to M6"),
    # precharge
    ("M8", "pfet_01v8", "QP", "CLKI", "VDD", "VDD", 1, 0.15, 1, -200, -300, "precharge, minimum length"),
    ("M9", "pfet_01v8", "QN", "CLKI", "VDD", "VDD", 1, 0.15, 1, 500, -300, "precharge, minimum length"),
    ("M10", "pfet_01v8", "DP", "CLKI", "VDD", "VDD", 1, 0.15, 1, -200, -150, "precharge, minimum length"),
    ("M11", "pfet_01v8", "DN", "CLKI", "VDD", "VDD", 1, 0.15, 1, 500, -150, "precharge, minimum length"),
    # clock gate, nand then inverter
    ("M12", "pfet_01v8", "CLKB", "CLK", "VDD", "VDD", 2, 0.15, 1, -700, -300, "nand pull-up"),
    ("M13", "pfet_01v8", "CLKB", "EN", "VDD", "VDD", 2, 0.15, 1, -550, -300, "nand pull-up"),
    ("M14", "nfet_01v8", "CLKB", "CLK", "GATE", "VSS", 2, 0.15, 1, -700, -150, "stacked, twice unit width"),
    ("M15", "nfet_01v8", "GATE", "EN", "VSS", "VSS", 2, 0.15, 1, -700, 0, "stacked, twice unit width"),
    ("M16", "pfet_01v8", "CLKI", "CLKB", "VDD", "VDD", 6, 0.15, 2, -400, -300, "drives tail and four precharge gates"),
    ("M17", "nfet_01v8", "CLKI", "CLKB", "VSS", "VSS", 3, 0.15, 1, -400, -150, "drives tail and four precharge gates"),
    # reset input buffer
    ("M18", "pfet_01v8", "RSTB", "RST_N", "VDD", "VDD", 1, 0.15, 1, -700, 300, "unit inverter"),
    ("M19", "nfet_01v8", "RSTB", "RST_N", "VSS", "VSS", 0.5, 0.15, 1, -700, 450, "unit inverter"),
    ("M20", "pfet_01v8", "RSTI", "RSTB", "VDD", "VDD", 1, 0.15, 1, -500, 300, "unit inverter"),
    ("M21", "nfet_01v8", "RSTI", "RSTB", "VSS", "VSS", 0.5, 0.15, 1, -500, 450, "unit inverter"),
    # output buffers, state independent load on QP and QN
    ("M38", "pfet_01v8", "QPB", "QP", "VDD", "VDD", 0.5, 0.5, 1, 800, -600, "weak, trips only after regeneration"),
    ("M39", "nfet_01v8", "QPB", "QP", "VSS", "VSS", 1, 0.15, 1, 800, -450, "trip near 0.63 V at slow"),
    ("M40", "pfet_01v8", "QNB", "QN", "VDD", "VDD", 0.5, 0.5, 1, 1200, -600, "weak, trips only after regeneration"),
    ("M41", "nfet_01v8", "QNB", "QN", "VSS", "VSS", 1, 0.15, 1, 1200, -450, "trip near 0.63 V at slow"),
    ("M42", "pfet_01v8", "SETB", "QPB", "VDD", "VDD", 1, 0.15, 1, 950, -600, "unit inverter"),
    ("M43", "nfet_01v8", "SETB", "QPB", "VSS", "VSS", 0.5, 0.15, 1, 950, -450, "unit inverter"),
    ("M44", "pfet_01v8", "CLRB", "QNB", "VDD", "VDD", 1, 0.15, 1, 1350, -600, "unit inverter"),
    ("M45", "nfet_01v8", "CLRB", "QNB", "VSS", "VSS", 0.5, 0.15, 1, 1350, -450, "unit inverter"),
    # set side nand, A = !(SETB & B)
    ("M22", "pfet_01v8", "A", "SETB", "VDD", "VDD", 1, 0.15, 1, 800, -300, "unit"),
    ("M23", "pfet_01v8", "A", "B", "VDD", "VDD", 1, 0.15, 1, 950, -300, "unit"),
    ("M24", "nfet_01v8", "A", "SETB", "SA", "VSS", 1, 0.15, 1, 800, -150, "stacked, twice unit width"),
    ("M25", "nfet_01v8", "SA", "B", "VSS", "VSS", 1, 0.15, 1, 800, 0, "stacked, twice unit width"),
    # clear side nand, B = !(CLRB & A & RSTI)
    ("M26", "pfet_01v8", "B", "CLRB", "VDD", "VDD", 1, 0.15, 1, 1200, -300, "unit"),
    ("M27", "pfet_01v8", "B", "A", "VDD", "VDD", 1, 0.15, 1, 1350, -300, "unit"),
    ("M28", "pfet_01v8", "B", "RSTI", "VDD", "VDD", 1, 0.15, 1, 1500, -300, "unit"),
    ("M29", "nfet_01v8", "B", "CLRB", "SB1", "VSS", 1.5, 0.15, 1, 1200, -150, "stack of three"),
    ("M30", "nfet_01v8", "SB1", "A", "SB2", "VSS", 1.5, 0.15, 1, 1200, 0, "stack of three"),
    ("M31", "nfet_01v8", "SB2", "RSTI", "VSS", "VSS", 1.5, 0.15, 1, 1200, 150, "stack of three"),
    # output chain, DEC = !B
    ("M32", "pfet_01v8", "O1", "B", "VDD", "VDD", 1, 0.15, 1, 1700, -300, "light load on latch node"),
    ("M33", "nfet_01v8", "O1", "B", "VSS", "VSS", 0.5, 0.15, 1, 1700, -150, "light load on latch node"),
    ("M34", "pfet_01v8", "O2", "O1", "VDD", "VDD", 2, 0.15, 1, 1900, -300, "taper x2"),
    ("M35", "nfet_01v8", "O2", "O1", "VSS", "VSS", 1, 0.15, 1, 1900, -150, "taper x2"),
    ("M36", "pfet_01v8", "DEC", "O2", "VDD", "VDD", 4, 0.15, 1, 2100, -300, "taper x2, drives the output net"),
    ("M37", "nfet_01v8", "DEC", "O2", "VSS", "VSS", 2, 0.15, 1, 2100, -150, "taper x2, drives the output net"),
]

ports = [("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"), ("ipin", "EN"),
         ("ipin", "RST_N"), ("opin", "DEC"), ("iopin", "VDD"), ("iopin", "VSS")]

out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

for index, (kind, name) in enumerate(ports):
    x = -1100 if kind != "opin" else 2400
    out.append(f"C {{{kind}.sym}} {x} {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={name}}}")

label = 0


def lab(x, y, net, right):
    global label
    label += 1
    flip = 1 if right else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}"


def fmt(v):
    return f"{v:g}"


for name, model, d, g, s, b, w, l, nf, x, y, note in devices:
    out.append(
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={fmt(w)} L={fmt(l)} nf={nf} mult=1\n"
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
    pmos = model.startswith("pfet")
    dy, sy = (30, -30) if pmos else (-30, 30)
    out.append(lab(x + 20, y + dy, d, True))
    out.append(lab(x - 20, y, g, False))
    out.append(lab(x + 20, y + sy, s, True))
    out.append(lab(x + 20, y, b, True))
    out.append(f"T {{{note}}} {x - 60} {y + 40} 0 0 0.15 0.15 {{}}")

out.append("T {generated by strongarm_gen.py} -400 -480 0 0 0.3 0.3 {}")
open(SCH, "w").write("\n".join(out) + "\n")

# symbol
sym = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
       "V {}", "S {}", "E {}",
       "L 4 -60 -110 60 -110 {}", "L 4 60 -110 60 110 {}",
       "L 4 60 110 -60 110 {}", "L 4 -60 110 -60 -110 {}",
       "T {@symname} -40 -130 0 0 0.25 0.25 {}", "T {@name} -40 115 0 0 0.25 0.25 {}"]
left = [p for p in ports if p[0] != "opin"]
for index, (kind, name) in enumerate(ports):
    direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
    if kind == "opin":
        x, y = 80, 0
        sym.append(f"L 7 60 {y} 80 {y} {{}}")
        sym.append(f"T {{{name}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
    else:
        x, y = -80, -90 + 25 * left.index((kind, name))
        sym.append(f"L 7 -80 {y} -60 {y} {{}}")
        sym.append(f"T {{{name}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    sym.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
open(SYM, "w").write("\n".join(sym) + "\n")
