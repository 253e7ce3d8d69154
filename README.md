# cismix

cismix is a 2.45 GHz low-IF double-balanced Gilbert downconversion mixer for
SKY130, with a start-up offset calibration, for the Bluetooth-band receiver of
a sensor-node chip. A tail-less common-source pair turns the RF voltage into
current, an NMOS quad commutates it at the LO rate, and a folded-cascode stage
passes the 2 MHz IF current through PMOS cascodes into res_high_po loads. PMOS
sources supply the pair's bias at the fold nodes, so the loads carry only a
small fold current and the conversion gain (2/π)·gm·RL is not bound by the
IB·RL drop. A five-transistor OTA holds the output common mode at 0.5·VDD.
After reset a StrongARM comparator reads the IF outputs and a
successive-approximation search sets a 6-bit current-steering trim DAC at the
fold nodes until the IF offset is nulled.

```
            VDD
   ┌─────────┴──────────────────────────────┐
   │  fold_out: M7/M8 sources, M9/M10 cascodes, RL, CM sense
   │     FP ▲                  ▲ FN        │──── IFP, IFN ──► next stage
   │        │   trim_dac ──────┤           │        │
   │  lo_quad (M3..M6) ◄── LOP, LON        │   strongarm ──► DEC
   │        ▲                  ▲           │        │
   │  rf_gm (M1, M2, 100 Ω) ◄── RFP, RFN   │   sar_cal (d_cosim) ──► TRIM, DONE
   │  bias ◄── IREF      cmfb_ota ──► VCMFB│
   └────────────────────────────────────────┘
```

## Results

The figures below come from the CI run of `signoff run signoff/cismix.toml`
on a fresh clone of this repository (its spec/table.md and spec/values.csv),
with the kit's models. The core (mixer_core) is simulated from its extracted
layout, capacitance only, and bias, cmfb_ota, trim_dac and strongarm from
their schematics. Each corner runs at its own temperature (typical 27 °C,
slow -40 °C, fast 85 °C) and again at -40 °C and 85 °C, and the worst of
these is given. Calibration figures are the worst of 10 fixed-seed mismatch
samples at each corner.

| figure | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| conversion gain, RF at -30 dBm (dB) | ≥ 16 typical, ≥ 12 every corner | 19.7 (19.2 at 85 °C) | 19.5 | 18.2 | gain |
| supply power (mW) | ≤ 10 | 3.04 | | | gain |
| S11 at 2.45 GHz (dB) | ≤ -10 | -31.6 | -22.3 | -22.6 | s11 |
| offset after trim, worst sample (mV) | ≤ 15 | 2.8 | 3.5 | 1.7 | cal |
| calibration cycles | ≤ 16 | 15 | 15 | 15 | cal |
| trim code over the samples | | 26 to 46 | 27 to 47 | 26 to 45 | cal |
| largest settled input decided wrongly (mV) | | 0.78 | 1.39 | 0.62 | cal |
| offset before trim, sigma (mV) | ≤ 40, stretch | 19.9 | 22.2 | 17.2 | cal |
| CM loop phase margin (°) | ≥ 45 | 63.1 | 69.7 | 58.4 | cmfb |
| CM error 2 µs after the supply ramp (mV) | ≤ 20 | 4.9 | 3.2 | 6.7 | startup |
| half-LSB step over the bit-0 step | 0.4 to 0.6 | 0.500 | 0.500 | 0.494 | dac_step |
| 16-unit step residual at the extra-cycle decision (mV) | ≤ 1.8 | 0.17 | 0.26 | 0.13 | dac_step |
| least Vsd - Vsat of a DAC unit (V) | ≥ 0.05 | 0.26 | 0.29 | 0.22 | gain |
| OTA tail Vds - Vdsat (V) | ≥ 0.05 | 0.23 | 0.13 | 0.32 | cmfb |
| OTA output from the nearer rail (V) | ≥ 0.2 | 0.64 | 0.58 | 0.73 | startup |
| model gain against the transistors (dB) | ≤ 1 | 0.18 | 0.20 | 0.19 | model |
| input 1 dB compression point, model (dBm) | ≥ -15, stretch | -8.8 | -11.2 | -6.5 | model |

[doc/datasheet.rst](doc/datasheet.rst) gives these figures as minimum, typical
and maximum, with the plots of the gain, the IF spectrum and the calibration.

The limits of the five rows from the half-LSB step to the OTA output are the
project's own, set in signoff/cismix.toml with their reasons. The calibration
search takes DONE high at 1.76 µs in every sample, 15 CLK cycles after RST_N
is released at 255 ns.

The model rows compare the real-number model with its own transistor gain
case on the schematic core, with estimated wire loads, at each corner's own
temperature. There the transistors give 19.61 dB at typical, 21.01 dB at slow
and 18.13 dB at fast, and the model 19.79 dB, 21.21 dB and 17.94 dB
(doc/model.rst). The logic rows of the same CI run are met as follows.

| figure | limit | value | bench |
|---|---|---|---|
| failed checks of the logic bench (model, slow parameters) | 0 | 0 of 67763 | logic |
| outputs and registers unknown after reset (Icarus) | 0 | 0 | logic_reset |
| worst setup slack of sar_cal, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 7.26 | logic_flow |
| worst hold slack of sar_cal (ns) | ≥ 0 | 0.21 | logic_flow |
| violations after detailed routing | 0 | 0 | logic_flow |

Five planted faults are caught by the faults checks: vbp_replica_half (bias)
by gain_typical, half_lsb_quarter (trim_dac, which moves the model's half-LSB
step from -1.94 mV to -0.87 mV at typical) by half_step, settling_one_short
(sar_cal) by logic_bench and settling_reset_dropped (sar_cal) by
logic_reset, and quad_lo_swapped (the drawn core) by LVS in
signoff/mixer_core.toml. signoff/pending, the list of unmet rows and parts
not yet built, is empty.

The core's own device margins need the schematic, because the extracted core
renumbers its devices. `make margins` runs the gain case on the schematic at
every corner and both temperature ends. The least Vds - Vdsat of M1 and M2
over the LO period is 0.15 V and that of M7 and M9 is 0.145 V (M9 at slow,
85 °C). The schematic gain is 19.3 dB at typical and 85 °C, against 19.2 dB
extracted. doc/corner_crossings.rst gives these runs and the corner crossings.

## Layout

The core (rf_gm, lo_quad and fold_out) is drawn by layout/mixer_core.tcl,
which Magic runs in batch (`make layout`, part of `make build`) to write
build/layout/mixer_core.gds. The script places the kit's own devices from
Magic's sky130 generators and draws the wires between them. The GDS is built,
never committed. doc/mixer_core.png is a plot of it, written by layout/plot.py
(`make plot`).

![drawn core](doc/mixer_core.png)

The RF pins, DC blocks and termination sit at the bottom edge with the pair
between the DC blocks, the quad above them between its LO couplers (LOP on the
left edge, LON on the right), then the sense and load resistors, and at the top
the PMOS rows in one n-well under the VDD rail. The core is 114 µm by 121 µm
(13 794 µm²). RF and LO run on metal4 to the bottom plates of the DC blocks
and LO couplers, and the gates reach the top plates on metal3 and metal4.
Every guard ring and substrate tap is tied to VSS, which runs along the bottom
and both side edges, and every port is labelled on metal in the top cell.

| devices | arrangement |
|---|---|
| M1, M2 | one row of 22 fingers as A BB AA … AA B, so that the row read from the other end swaps the two devices, with an all-VSS dummy device at each end. With 11 fingers each their centroids lie 0.05 µm apart. |
| M3 of rf_gm | four fingers in the row below the pair, with a dummy finger at each end |
| M3 to M6 of lo_quad | one row of 40 fingers as M3 M5 M6 M4 repeating, every GLP gate contact below the row and every GLN contact above it, and dummy devices at the ends. Turned by 180° the row swaps the LO phases, and the LO couplers sit point-symmetric about it. |
| M7, M8 | ABBA units of two fingers in two halves of the row, with a dummy finger at each end |
| M11, M12 | M11 M12 M12 M11 between the two halves |
| M9, M10 | units of six fingers as ABBAABBAABBA, with a dummy device at each end |
| R3, R4 and R5, R6 | each pair between two dummy bodies tied to VSS |

signoff/mixer_core.toml (kind analog) requires zero DRC errors in KLayout's
deck and in Magic's full rules, an LVS match in netgen, and the row core_gain:
the conversion gain of the whole mixer with the extracted core
(benches/core_gain.sp, the gain case of benches/gain.sp with mixer_core from
the layout), at least 12 dB at every corner at -40 °C and 85 °C. Its planted
fault quad_lo_swapped (tests/faults/quad_lo_swapped.patch) gives M6 the GLN
phase, so that M5 and M6 both see GLN, and LVS catches it. In the CI run of
`signoff run signoff/mixer_core.toml` on a fresh clone the configuration ended
in SIGNOFF PASS with these figures (extracted core, capacitance only):

| corner | gain at -40 °C (dB) | gain at 85 °C (dB) | power at 85 °C (mW) |
|---|---|---|---|
| typical | 20.5 | 19.2 | 3.10 |
| slow | 21.0 | 19.5 | 2.63 |
| fast | 19.6 | 18.2 | 3.65 |

At the typical corner and 85 °C the schematic, now without wire estimates,
gives 19.3 dB (`signoff sim signoff/cismix.toml gain --corner typical --at
temp=85`), so the drawn core costs about 0.1 dB. doc/design_notes.rst tells
how the first layout lost 0.2 dB and what was changed.

signoff/cismix.toml gives mixer_core its layout key, so every bench of that
configuration, the calibration included, simulates the extracted core.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| RFP, RFN | input | RF, 100 Ω differential termination, AC coupled |
| LOP, LON | input | LO, 0 dBm from 50 Ω, AC coupled, high impedance |
| IFP, IFN | output | IF, DC coupled, common mode 0.5·VDD |
| IREF | input | 10 µA reference current sunk by the IP |
| CLK | input | 10 MHz calibration clock, 1.8 V CMOS, 40 % to 60 % duty |
| RST_N | input | active-low reset, asserted asynchronously |
| DONE | output | high once the trim code is latched |
| TRIM5 to TRIM0 | output | latched trim code |

The subcircuit is `cismix` in spice/cismix.spice, with the ports in the order
`RFP RFN LOP LON IFP IFN IREF CLK RST_N DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
TRIM0 VDD VSS`. It includes the core from spice/mixer_core.spice and the seven
leaf cells netlisted from xschem/.

## Calibration

RST_N low holds the trim code at 100000, DONE low and the comparator clock
off. Two CLK rising edges after RST_N rises, the comparator enable rises on a
falling edge, and the comparator then evaluates on every rising edge. The
search takes each decision on the falling edge and sets the next trial bit.
Every trial after the first gets one more clock cycle to settle and the trial
of bit 4 two, and the decisions of those cycles are not used. A half-LSB source is steered to FN during the
search, so the final residual lies within ±½ LSB once it is switched off.
After the sixth decision DONE rises and the comparator clock stops, so the
comparator puts no kickback on the IF outputs in normal operation. The search
takes 15 CLK cycles from the release of RST_N.

## Tools and set-up

The project needs ngspice 45 (with XSPICE and d_cosim), xschem, Verilator,
Icarus Verilog, Magic 8.3, netgen and KLayout (which the sign-off runs for LVS
and DRC), Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`,
tclsh 8.6 with tcllib, GNU make and time, and the SKY130 kit under
`PDK_ROOT`. The
layout plot needs Python with the klayout module (`PYTHON_EXE`). The
datasheet plots (`make plots`) need gnuplot with its pngcairo terminal
(Debian's gnuplot-nox), which `.ci/run` installs. The sign-off is made by
the `signoff` command installed on the machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | netlists the leaves, builds the search library and the core's GDS and runs every bench at the typical corner |
| `make layout` | runs layout/mixer_core.tcl in Magic to write build/layout/mixer_core.gds |
| `make plot` | plots the GDS into doc/mixer_core.png |
| `make test` | builds everything, runs the Tcl tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make margins` | runs the margins bench on the schematic at every corner and both temperature ends (the core's device margins) |
| `make crossings` | runs the block benches at the corner crossings of runs/crossings.toml |
| `make comparator-offset` | runs strongarm alone for 10 seeds at each corner (runs/comparator.toml) |
| `make logic` | runs the logic bench and the reset test of sar_cal in Icarus |
| `make flow` | runs sar_cal through the OpenROAD flow (flow/logic_flow.tcl) |
| `make compression` | fits the model at slow and compares its gain at -15 and -10 dBm with the transistors (runs/compression.toml) |
| `make model-parameters` | fits the model at slow and writes model/parameters/slow.svh, which the logic bench reads |
| `make plots` | makes the runs of the datasheet's plots and draws them into doc/ |

`bash .ci/run` installs the Debian packages that the build needs (make, git,
tcl, tcllib, g++ for the Verilator library, time for the flow and gnuplot-nox
for the plots), checks that the kit's tools are on the path, and then calls
`make test`.
The slow-corner DAC step of the design review is
`signoff sim signoff/cismix.toml dac_step --corner slow`.

## Documents

doc/design_review.rst holds the review of the plan, doc/design_notes.rst the
design failures met and their fixes, doc/corner_crossings.rst the runs at the
corner crossings and the core's margins, doc/comparator_offset.rst the
comparator's own offset over 10 seeds at each corner, and doc/ci_time.rst the
CPU time of the sign-off runs. doc/datasheet.rst is the datasheet,
doc/model.rst describes the real-number model, its fit and the compression
check, doc/logic_bench.rst the logic bench and the reset test, and
doc/logic_flow.rst the OpenROAD flow of sar_cal.
