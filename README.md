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
on a fresh clone of this repository at commit eedeeb4 (its spec/table.md,
values.csv and the run logs), with the kit's models. The core (mixer_core) is
simulated from the project's own extraction of its layout with the fingers
merged, capacitance only, and bias, cmfb_ota, trim_dac and strongarm from
their schematics. Each corner runs at its own temperature (typical 27 °C,
slow -40 °C, fast 85 °C) and again at -40 °C and 85 °C, and the worst of these
is given. Calibration figures are the worst of 10 fixed-seed mismatch samples
at each corner.

| figure | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| conversion gain, RF at -30 dBm (dB) | ≥ 16 typical, ≥ 12 every corner | 19.3 (18.7 at 85 °C) | 19.2 | 17.6 | gain |
| conversion gain over 10 mismatch samples (dB) | | 19.17 to 19.48 | 20.60 to 21.24 | 17.29 to 17.82 | gain, samples |
| supply power (mW) | ≤ 10 | 3.65 | | | gain |
| S11 at 2.45 GHz (dB) | ≤ -10 | -30.1 | -22.1 | -20.5 | s11 |
| LO at the RF pins into 100 Ω, worst of 10 samples (dBm) | ≤ -85 | -95.0 | -94.4 | -95.9 | lo_leak |
| noise figure, double sideband, estimate (dB) | ≤ 21 | 18.4 | 16.7 | 19.8 | noise |
| noise figure, single sideband, estimate (dB) | | 21.4 | 19.7 | 22.8 | noise |
| offset after trim, worst sample (mV) | ≤ 15 | 3.4 | 4.5 | 2.6 | cal |
| calibration cycles | ≤ 16 | 15 | 15 | 15 | cal |
| trim code over the samples | | 23 to 40 | 23 to 40 | 24 to 39 | cal |
| largest settled input decided wrongly (mV) | ≤ 3.8 | 1.09 | 1.98 | 1.01 | cal |
| IF common-mode kick at a comparator clock edge (mV) | ≤ 30 | 18.0 | 13.6 | 21.9 | cal |
| IF differential kick after a decision (mV) | ≤ 4 | 2.30 | 1.83 | 3.12 | cal |
| offset before trim, sigma (mV) | ≤ 40, stretch | 19.1 | 20.6 | 17.2 | cal |
| IF common mode at the release of RST_N (mV) | ±20 | -3.5 to 2.3 | -1.6 to 5.8 | -6.2 to 2.1 | cal |
| IF common mode after DONE (mV) | ±20 | -5.4 to 2.0 | -5.2 to 2.7 | -6.1 to 1.4 | cal |
| OTA output from VSS in the calibration run (V) | ≥ 0.2 | 0.97 | 0.66 | 1.26 | cal |
| CMFB part on, drop across its degeneration (mV) | ≥ 10 | 144 | 92 | 184 | cal |
| CM error with four sigma of CM current injected (mV) | ≤ 15 | 3.6 | 3.5 | 8.8 | cm_range |
| OTA output from VSS with four sigma injected (V) | ≥ 0.2 | 0.80 | 0.58 | 0.97 | cm_range |
| CMFB part on with four sigma injected (mV) | ≥ 10 | 60 | 28 | 95 | cm_range |
| CM loop phase margin, LO at rest (°) | ≥ 45 | 54.4 | 56.2 | 55.0 | cmfb |
| CM step undershoot, LO running (%) | ≤ 20 | 15.5 | 14.7 | 11.4 | cm_step |
| CM error 2 µs after the supply ramp (mV) | ≤ 20 | 0.64 | 0.95 | 0.25 | startup |
| half-LSB step over the bit-0 step | 0.4 to 0.6 | 0.497 | 0.499 | 0.494 | dac_step |
| 16-unit step residual at the extra-cycle decision (mV) | ≤ 1.8 | 0.15 | 0.26 | 0.07 | dac_step |
| least Vsd - Vsat of a DAC unit (V) | ≥ 0.05 | 0.26 | 0.29 | 0.22 | gain |
| OTA tail Vds - Vdsat (V) | ≥ 0.05 | 0.23 | 0.14 | 0.32 | cmfb |
| OTA output from the nearer rail, LO at rest (V) | ≥ 0.2 | 0.59 | 0.66 | 0.55 | startup |
| OTA output from the nearer rail, LO running (V) | ≥ 0.2 | 0.69 | 0.74 | 0.65 | gain |
| model gain against the transistors (dB) | ≤ 1 | 0.01 | 0.12 | 0.19 | model |
| input 1 dB compression point, model (dBm) | ≥ -15, stretch | -9.5 | -11.8 | -6.7 | model |

[doc/datasheet.rst](doc/datasheet.rst) gives these figures as minimum, typical
and maximum, with the plots of the gain, the IF spectrum and the calibration.
The gain over mismatch comes from `signoff sim signoff/cismix.toml gain
--samples 10 --corner typical,slow,fast`, the CI's ten draws at each corner's
own temperature, run once outside CI (extracted core), with a sigma of
0.12 dB, 0.19 dB and 0.14 dB.

The noise figures are estimates. ngspice has no periodic noise analysis, so
the noise bench builds the figure in parts from .noise runs of the schematic
core with its wire estimates, with the quad held in one LO phase
(doc/noise.rst). The fold sources M7 and M8 and the pair M1 and M2 give about
40 % of the noise power each. The LO at the RF pins comes from a DFT of
benches/lo_leak.sp, the LO alone, over 10 mismatch samples at every corner in
signoff/mixer_core.toml. The leak that remains is set by the mismatch of the
quad and the pair, and the mismatch-free core reads -139 to -142 dBm in the
gain window, near the numerical floor of the transient.

The common-mode rows hold the repair of the output common-mode loop
(doc/common_mode.rst). The pair's mirror reference is pair-sized and sits in
the pair's row, fed from the fold sources' bias, which halves the spread of
the common-mode current, and the CMFB part is an lvt device with the range
for four sigma of it at every corner. The range rows inject four sigma of
that current at both ends of the temperature range, and the calibration rows
read the loop in every sample. Compared with the CI run at ee94c92 the repair
cost 0.6 mW of supply power (the reference now carries a pair device's
current), 0.6 dB of gain at fast and 85 °C and 3.4° of worst phase margin.

The limits of the LO at the RF pins, the noise figure, the wrong decisions,
the two kicks, the common-mode rows, the CM step, the half-LSB step, the step
residual and the DAC and OTA margins are the project's own, set in
signoff/cismix.toml and signoff/mixer_core.toml with their reasons. The
calibration search takes DONE high at 1.76 µs in every sample, 15 CLK cycles
after RST_N is released at 255 ns. The repair changed the device list, so the
samples are new draws, and the worst offset after trim moved from 3.6 mV to
4.5 mV at slow and from 3.9 mV to 2.6 mV at fast.

The model rows compare the real-number model with its own transistor gain
case on the schematic core, with estimated wire loads, at each corner's own
temperature. There the transistors give 19.26 dB at typical, 20.76 dB at slow
and 17.53 dB at fast, and the model 19.25 dB, 20.88 dB and 17.34 dB
(doc/model.rst). The logic rows of the same CI run are met as follows.

| figure | limit | value | bench |
|---|---|---|---|
| failed checks of the logic bench (model, slow parameters) | 0 | 0 of 81587 | logic |
| committed slow parameters against the model bench's fit at slow (%) | ≤ 2 | 0 | model |
| outputs and registers unknown after reset (Icarus) | 0 | 0 | logic_reset |
| worst setup slack of sar_cal, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 7.26 | logic_flow |
| worst hold slack of sar_cal (ns) | ≥ 0 | 0.21 | logic_flow |
| violations after detailed routing | 0 | 0 | logic_flow |

Six planted faults are caught by the faults checks: vbp_replica_half (bias)
by startup (989.6 mV of CM error at fast and 85 °C, the outputs at VSS,
because the halved replica doubles both the fold sources and the pair's
reference), half_lsb_quarter (trim_dac) by half_step (0.216 LSB at slow),
settling_one_short (sar_cal) by logic_bench (969 failures) and
settling_reset_dropped (sar_cal) by logic_reset, all in signoff/cismix.toml,
and in signoff/mixer_core.toml quad_lo_swapped (the drawn core) by LVS and
fold_tap_single_cut (the fold taps on the source row drawn as single cuts) by
current_density (1.875).
signoff/pending, the list of unmet rows and parts not yet built, is empty.

The core's own device margins need the schematic, because the extracted core
renumbers its devices. `make margins` runs the gain case on the schematic core,
which carries no wire estimates in that bench, at every corner and both
temperature ends. The least Vds - Vdsat of M1 and M2 over the LO period is
0.145 V, at the slow corner and 85 °C, where the schematic gain is 19.42 dB.
That of M7 is 0.192 V at the fast corner and 85 °C (17.71 dB), and that of M9
is 0.142 V at the slow corner and 85 °C, the least of the four devices.
doc/corner_crossings.rst gives every run of the target and the corner
crossings.

## Layout

The core (rf_gm, lo_quad and fold_out) is drawn by layout/mixer_core.tcl,
which Magic runs in batch (`make layout`, part of `make build`) to write
build/layout/mixer_core.gds. The script places the kit's own devices from
Magic's sky130 generators and draws the wires between them. The GDS is built,
never committed. doc/mixer_core.png is a plot of it, written by layout/plot.py
(`make plot`).

![drawn core](doc/mixer_core.png)

The RF pins, the termination and the VSS rail sit at the bottom edge, with
the pair and its mirror reference in one row between the DC blocks. A row of VSS-tied shields
separates the DC blocks from the LO couplers, which sit either side of the
quad. Above the quad come the sense and load resistors, the cascode row, the
source row of M7, M8, M11 and M12 and, under the VDD rail at the top edge,
the CMFB degeneration resistors. The core is 113 µm by 121 µm (13 794 µm²).
Every guard ring and substrate tap is tied to VSS on its own, and every port
is labelled on metal in the top cell. doc/layout.rst gives the port places,
the current table and the runs behind the figures of this section.

| devices | arrangement |
|---|---|
| M1, M2 and the reference M3 of rf_gm | one row of 34 fingers as A BB AA CC BB AA CC BB CC CC AA CC BB AA CC BB AA B (A is M1, B is M2, C the reference), so that the row read from the other end swaps M1 and M2 and keeps the reference, with an all-VSS dummy device at each end. M1 and M2 have 11 fingers each and the reference 12, and the three centroids coincide. Their sources share one metal2 track that runs to its own VSS trunks at both ends. |
| M3 to M6 of lo_quad | one row of 40 fingers as M3 M5 M6 M4 M4 M6 M5 M3 repeated five times, with a dummy pair at each end. The gate contacts alternate between the top and the bottom of the row, so each LO phase is contacted on both sides. The four centroids coincide (-0.075 µm each, read from the extraction, where a finger's place is the corner of its gate). |
| M7, M8 | ABBA units of two fingers in two halves of the row, with a dummy finger at each end, fed from VDD through four metal4 straps with via arrays |
| M11, M12 | pfet_01v8_lvt, three, six and three fingers of 16 µm as M11 M12 M11 between the two halves, apart from the regular devices by their implant |
| M9, M10 | units of six fingers as ABBAABBAABBA, with a dummy device at each end |
| R1 (termination) | three parallel strips of 5.73 µm by 4.0 µm, so that the body is 80 % of the 100 Ω |
| R3, R4 and R5, R6 | each pair between two dummy bodies tied to VSS |

Every via array and strap on a DC path is sized from a table of branch
currents at the fast corner and 85 °C at the top of layout/mixer_core.tcl,
with a margin of 1.5 over the kit's average DC limits at 90 °C. The sign-off
checks no current density, so layout/current_density.py reads the built GDS
and prints the worst ratio of a branch's current to the capacity of a cut
cluster or strap on its path. It reads 0.67, at the reference's via1 on the
IBRF side of R4 (bench current_density of signoff/mixer_core.toml, row
current_density at most 1.0). The table itself is checked against the
extracted core: layout/branch_currents.tcl reads every branch from an
operating point at the fast corner, 85 °C and 1.98 V with VCMFB at VSS, so
that the CMFB part carries its most, at both ends of the trim code, and the
row current_table holds the ratio of the read current to the table entry at
1.0 or less. A shield of metal1 to metal4 over a substrate tap between each LO
coupler and its DC block, and VLO joined above the quad away from every RF
net, leave no LO-to-RF coupling capacitance in the extraction.

The benches simulate the core from the project's own extraction
(build/layout/mixer_core_merged.spice, the `extracted` key): Magic extracts
the flat layout with capacitance only (layout/extract.tcl), and
layout/merge_fingers.tcl merges each set of fingers with the same terminals
into one device with nf and the total width, never m, so that each device
keeps its own mismatch draw. The 224 fingers become 17 devices, with every
coupling capacitor kept, and the sign-off holds the result to LVS and to at
least half of Magic's own capacitance. At typical the gain case reads
19.700 dB on the merged netlist against 19.699 dB on the sign-off's
one-finger extraction, with the same power and LO leakage, in 97 s of CPU
time against 224 s (`signoff sim signoff/cismix.toml gain --corner typical`
on each, before the layout repairs).

signoff/mixer_core.toml (kind analog) requires zero DRC errors in KLayout's
deck and in Magic's full rules, an LVS match in netgen, and four rows. The
locked row core_gain asks for a conversion gain of the whole mixer with the
extracted core (benches/core_gain.sp, the gain case of benches/gain.sp with
mixer_core from the layout) of at least 12 dB at every corner at -40 °C and
85 °C. The project's own rows bound current_density and current_table at
1.0 and lo_at_rf at -85 dBm. lo_at_rf is the LO tone across RFP-RFN into
100 Ω with the LO alone (benches/lo_leak.sp, a DFT over 490 LO periods
after the loop has settled), over 10 mismatch samples at every corner,
because the leak that remains after the shields is set by the mismatch of
the quad and the pair. Its planted faults are quad_lo_swapped
(tests/faults/quad_lo_swapped.patch), which gives both fingers of M6 in every
group of eight the GLN phase, and fold_tap_single_cut
(tests/faults/fold_tap_single_cut.patch). In the CI run of `signoff run
signoff/mixer_core.toml` on a fresh clone at commit eedeeb4, beside that of
signoff/cismix.toml, the configuration ended in SIGNOFF PASS with these
figures (merged extraction, capacitance only), a current-density ratio of
0.667 and a current-table ratio of 0.922:

| corner | gain at -40 °C (dB) | gain at 85 °C (dB) | power at 85 °C (mW) | LO at RF, worst of 10 samples (dBm) |
|---|---|---|---|---|
| typical | 20.2 | 18.7 | 3.73 | -95.0 |
| slow | 20.8 | 19.2 | 3.21 | -94.4 |
| fast | 19.1 | 17.6 | 4.32 | -95.9 |

signoff/cismix.toml gives mixer_core its layout key and the merged netlist as
its `extracted` key, so every bench of that configuration, the calibration
included, simulates the extracted core.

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
off. RST_N must be released at least 200 ns after the LO reaches its level:
with the LO started from rest the IF common mode settles within 20 mV of its
reference in 156 ns at worst (`make lo-start`, doc/common_mode.rst), and the
benches release it at 255 ns. Two CLK rising edges after RST_N rises, the comparator enable rises on a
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
core's current-density check needs `python3` with KLayout's Python module,
and the layout plot needs Python with the same module (`PYTHON_EXE`). The
datasheet plots (`make plots`) need gnuplot with its pngcairo terminal
(Debian's gnuplot-nox), which `.ci/run` installs. The sign-off is made by
the `signoff` command installed on the machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | netlists the leaves, builds the search library and the core's GDS and runs every bench at the typical corner |
| `make layout` | runs layout/mixer_core.tcl in Magic to write build/layout/mixer_core.gds, and extracts it with its fingers merged into build/layout/mixer_core_merged.spice |
| `make layout-rc` | compares the gain case's operating point on the resistive and the capacitance-only extraction at typical (doc/layout.rst) |
| `make plot` | plots the GDS into doc/mixer_core.png |
| `make test` | builds everything, runs the Tcl tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make margins` | runs the margins bench on the schematic at every corner and both temperature ends (the core's device margins) |
| `make crossings` | runs the block benches at the corner crossings of runs/crossings.toml |
| `make comparator-offset` | runs strongarm alone for 10 seeds at each corner (runs/comparator.toml) |
| `make lo-start` | starts the LO from rest with RST_N held low, at every corner and for 8 seeds at slow, and prints when the IF common mode settles (runs/lo_start.toml) |
| `make cm-current` | takes the operating point of the schematic core for 200 seeds at each corner and prints the spread of the current that the CMFB part must supply, and the same for 20 seeds at slow with the LO running (runs/cm_current.toml, doc/common_mode.rst) |
| `make logic` | runs the logic bench and the reset test of sar_cal in Icarus |
| `make flow` | runs sar_cal through the OpenROAD flow (flow/logic_flow.tcl) |
| `make compression` | fits the model at slow and compares its gain at -15 and -10 dBm with the transistors (runs/compression.toml) |
| `make model-parameters` | fits the model at slow and writes model/parameters/slow.svh, which the logic bench reads |
| `make noise-check` | runs the seeded trrandom cross-check of the noise estimate at typical (doc/noise.rst) |
| `make plots` | makes the runs of the datasheet's plots and draws them into doc/ |

`bash .ci/run` installs the Debian packages that the build needs (make, git,
tcl, tcllib, g++ for the Verilator library, time for the flow and gnuplot-nox
for the plots), checks that the kit's tools are on the path, and then calls
`make test`. `make test` runs the two configurations side by side and prints
each one's log when both have ended.
The slow-corner DAC step of the design review is
`signoff sim signoff/cismix.toml dac_step --corner slow`.

## Documents

doc/design_review.rst holds the review of the plan and of the built IP, doc/design_notes.rst the
design failures met and their fixes, doc/corner_crossings.rst the runs at the
corner crossings and the core's margins, doc/comparator_offset.rst the
comparator's own offset over 10 seeds at each corner, and doc/ci_time.rst the
CPU time of the sign-off runs. doc/datasheet.rst is the datasheet,
doc/model.rst describes the real-number model, its fit and the compression
check, doc/logic_bench.rst the logic bench and the reset test,
doc/logic_flow.rst the OpenROAD flow of sar_cal, doc/layout.rst the drawn
core with its current table, grounds and LO shields, doc/common_mode.rst the
output common-mode loop, its range over mismatch and its release time, and
doc/noise.rst the
noise estimate and its cross-check.
