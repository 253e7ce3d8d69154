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
on a fresh clone of this repository at commit fd10124 (its spec/table.md,
values.csv and the run logs), with the kit's models. Every leaf (mixer_core,
bias, cmfb_ota, trim_dac and strongarm) is simulated from the project's own
extraction of its layout with the fingers merged, capacitance only. Each
corner runs at its own temperature (typical 27 °C, slow -40 °C, fast 85 °C)
and again at -40 °C and 85 °C, and the worst of these is given. Calibration
figures are the worst of 10 fixed-seed mismatch samples at each corner.

| figure | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| conversion gain, RF at -30 dBm (dB) | ≥ 16 typical, ≥ 12 every corner | 19.3 (18.7 at 85 °C) | 19.2 | 17.5 | gain |
| conversion gain over 10 mismatch samples (dB) | | 19.08 to 19.49 | 20.57 to 21.14 | 17.31 to 17.66 | gain, samples |
| supply power (mW) | ≤ 10 | 3.65 | | | gain |
| S11 at 2.45 GHz (dB) | ≤ -10 | -30.1 | -22.1 | -20.5 | s11 |
| LO at the RF pins into 100 Ω, worst of 10 samples (dBm) | ≤ -85 | -95.0 | -94.4 | -95.9 | lo_leak |
| noise figure, double sideband, estimate (dB) | ≤ 21 | 18.4 | 16.7 | 19.8 | noise |
| noise figure, single sideband, estimate (dB) | | 21.4 | 19.7 | 22.8 | noise |
| offset after trim, worst sample (mV) | ≤ 15 | 2.4 | 3.2 | 2.8 | cal |
| calibration cycles | ≤ 16 | 15 | 15 | 15 | cal |
| trim code over the samples | | 23 to 39 | 22 to 40 | 23 to 39 | cal |
| largest settled input decided wrongly (mV) | ≤ 3.8 | 1.20 | 1.13 | 1.29 | cal |
| IF common-mode kick at a comparator clock edge (mV) | ≤ 30 | 20.0 | 15.8 | 22.0 | cal |
| IF differential kick after a decision (mV) | ≤ 4 | 2.51 | 2.40 | 3.19 | cal |
| offset before trim, sigma (mV) | ≤ 40, stretch | 19.1 | 20.6 | 17.0 | cal |
| IF common mode at the release of RST_N (mV) | ±20 | -4.2 to 4.0 | -1.3 to 8.4 | -4.9 to 1.9 | cal |
| IF common mode after DONE (mV) | ±20 | -4.5 to 1.1 | -4.3 to 1.7 | -5.0 to 0.4 | cal |
| OTA output from VSS in the calibration run (V) | ≥ 0.2 | 0.96 | 0.65 | 1.24 | cal |
| CMFB part on, drop across its degeneration (mV) | ≥ 10 | 144 | 94 | 184 | cal |
| CM error with four sigma of CM current injected (mV) | ≤ 15 | 3.9 | 3.4 | 10.4 | cm_range |
| OTA output from VSS with four sigma injected (V) | ≥ 0.2 | 0.80 | 0.57 | 0.96 | cm_range |
| CMFB part on with four sigma injected (mV) | ≥ 10 | 62 | 31 | 97 | cm_range |
| CM loop phase margin, LO at rest (°) | ≥ 45 | 54.8 | 56.5 | 55.4 | cmfb |
| CM step undershoot, LO running (%) | ≤ 20 | 15.0 | 14.1 | 10.9 | cm_step |
| CM error 2 µs after the supply ramp (mV) | ≤ 20 | 0.38 | 0.63 | 0.31 | startup |
| half-LSB step over the bit-0 step | 0.4 to 0.6 | 0.499 | 0.499 | 0.497 | dac_step |
| 16-unit step residual at the extra-cycle decision (mV) | ≤ 1.8 | 0.20 | 0.33 | 0.09 | dac_step |
| fold nodes below VDD over the gain window (V) | ≥ 0.3 | 0.38 | 0.40 | 0.35 | gain |
| OTA output from the nearer rail, LO at rest (V) | ≥ 0.2 | 0.60 | 0.67 | 0.55 | startup |
| OTA output from the nearer rail, LO running (V) | ≥ 0.2 | 0.69 | 0.73 | 0.65 | gain |
| model gain against the transistors (dB) | ≤ 1 | 0.02 | 0.12 | 0.20 | model |
| input 1 dB compression point, model (dBm) | ≥ -15, stretch | -9.5 | -11.8 | -6.6 | model |

[doc/datasheet.rst](doc/datasheet.rst) gives these figures as minimum, typical
and maximum, with the plots of the gain, the IF spectrum and the calibration.
The gain over mismatch comes from `signoff sim signoff/cismix.toml gain
--samples 10 --corner typical,slow,fast`, the CI's ten draws at each corner's
own temperature, run once outside CI at commit fd10124 (every leaf
extracted), with a sigma of 0.11 dB, 0.18 dB and 0.13 dB.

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
residual, the fold headroom and the OTA margins are the project's own, set in
signoff/cismix.toml and signoff/mixer_core.toml with their reasons. The
calibration search takes DONE high at 1.76 µs in every sample, 15 CLK cycles
after RST_N is released at 255 ns. Against the CI run at eedeeb4, which
simulated the four other leaves from their schematics, the extracted leaves
changed the device list, so the samples are new draws. The worst offset
after trim reads 2.4, 3.2 and 2.8 mV at typical, slow and fast against 3.4,
4.5 and 2.6 mV. The extracted comparator kicks harder: the common-mode kick
reads 20.0, 15.8 and 22.0 mV against 18.0, 13.6 and 21.9 mV and the
differential kick 2.51, 2.40 and 3.19 mV against 2.30, 1.83 and 3.12 mV,
because the wiring on the comparator's internal nodes slows the discharge of
its input pair (doc/design_notes.rst). The fold-headroom row replaces a
trim DAC unit's Vsd - Vdsat, and the OTA's tail margin moved to the
tail_range row of signoff/cmfb_ota.toml, because an extracted leaf has no
device to probe by name (design review R35).

The model rows compare the real-number model with its own transistor gain
case on the schematic core, with estimated wire loads, and the other leaves
extracted, at each corner's own temperature. There the transistors give
19.24 dB at typical, 20.76 dB at slow and 17.50 dB at fast, and the model
19.22 dB, 20.88 dB and 17.30 dB
(doc/model.rst). The logic rows of the same CI run are met as follows.

| figure | limit | value | bench |
|---|---|---|---|
| failed checks of the logic bench (model, slow parameters) | 0 | 0 of 81461 | logic |
| committed slow parameters against the model bench's fit at slow (%) | ≤ 2 | 0 | model |
| outputs and registers unknown after reset (Icarus) | 0 | 0 | logic_reset |
| worst setup slack of sar_cal, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 7.26 | logic_flow |
| worst hold slack of sar_cal (ns) | ≥ 0 | 0.21 | logic_flow |
| violations after detailed routing | 0 | 0 | logic_flow |

Nine planted faults are caught by the faults checks. In
signoff/cismix.toml, half_lsb_half_width (the half-LSB unit of trim_dac drawn
and netlisted at half its width) is caught by half_step (0.276 LSB at slow),
settling_one_short (sar_cal) by logic_bench (967 failures) and
settling_reset_dropped (sar_cal) by logic_reset. In signoff/mixer_core.toml,
quad_lo_swapped (the drawn core) is caught by LVS and fold_tap_single_cut
(the fold taps on the source row drawn as single cuts) by current_density
(1.875). In the leaves' own configurations, iref_diode_half (bias) is caught
by mirror_error (202 % at fast), half_lsb_half_width by half_step (0.272 LSB
at slow), ota_compensation_third (cmfb_ota) by unity_gain (6.1 MHz at fast
and -40 °C) and input_quadrant_narrow (strongarm) by decision_errors (six
wrong decisions at every corner). Each circuit fault is carried by both the
schematic and the layout script of its leaf, so that LVS still matches.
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

Every analog leaf of cismix is drawn: the core (rf_gm, lo_quad and
fold_out, as mixer_core), bias, trim_dac, cmfb_ota and strongarm. Each has
one script, layout/BLOCK.tcl, which Magic runs in batch (`make layout`, part
of `make build`) to write build/layout/BLOCK.gds. The scripts place the kit's
own devices from Magic's sky130 generators and draw the wires between them
with the shared procedures of layout/draw.tcl. The GDS is built, never
committed. doc/BLOCK.png is a plot of each block, written by layout/plot.py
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
(tests/faults/fold_tap_single_cut.patch). core_gain and lo_leak load the
other leaves from their merged extractions too. In the CI run of `signoff run
signoff/mixer_core.toml` on a fresh clone at commit fd10124, beside the other
configurations, it ended in SIGNOFF PASS with these figures (merged
extraction, capacitance only), a current-density ratio of 0.667 and a
current-table ratio of 0.921:

| corner | gain at -40 °C (dB) | gain at 85 °C (dB) | power at 85 °C (mW) | LO at RF, worst of 10 samples (dBm) |
|---|---|---|---|---|
| typical | 20.2 | 18.7 | 3.73 | -95.0 |
| slow | 20.8 | 19.2 | 3.22 | -94.4 |
| fast | 19.1 | 17.5 | 4.32 | -95.9 |

### Other leaves

The four other leaves are drawn with the matching that each needs, and each
is signed off on its own in signoff/BLOCK.toml, which includes the locked
signoff/analog_block.limits.toml and asks for DRC, LVS, a current table and
current-density row and one row of the project's own on the leaf alone, from
a short bench with its neighbours as in cismix. doc/leaves.rst describes each
leaf, its bench and its planted fault. The figures below are the worst over
the three corners in the CI run at commit fd10124, from the merged
extraction of each leaf without mismatch.

| block | size (µm) | arrangement | own row |
|---|---|---|---|
| bias | 160 × 81 | the nmos mirrors on IREF in one row of two-finger units that reads the same from both ends, the pmos mirrors interdigitated, the VBP diode beside the M7 fingers that it copies, the resistors between dummies | mirror_error, largest error of IBRF, IOTA and IDAC against IREF: 8.3 % at fast (≤ 15 %) |
| trim_dac | 69.9 × 67.9 | 64 units, the reference diode and the half-LSB unit in one 7 × 11 common-centroid array in a ring of dummies, every bit centred on the half-LSB unit, switches and drivers below, FP and FN on two parallel tracks | lsb, step_error and half_step over the 64 codes with the fold nodes at VDD - 0.3 V: LSB 0.978 µA at slow (0.9 to 1.15 µA), step error 0.065 LSB at fast (≤ 0.25), half step 0.494 to 0.508 (0.4 to 0.6) |
| cmfb_ota | 97.5 × 74.7 | tail and IOTA diode, the input pair as ABBA and the mirror as ABBA in one column, each row with dummies, the 8.8 pF MIM as 3 × 3 units beside the output | dc_gain 37.4 dB (≥ 26 dB), unity_gain 2.16 MHz (≤ 2.5 MHz) and tail_range 131 mV (≥ 65 mV) |
| strongarm | 51.6 × 69.0 | the input pair as a 2 × 2 common-centroid quad with dummies, the latch, precharge and output inverters mirrored about the axis with CLKI on it, the logic in one row pair above | decision_errors at ±1 mV to ±1.5 mV from the IF-side impedance: none at any corner |

![bias](doc/bias.png) ![trim_dac](doc/trim_dac.png)
![cmfb_ota](doc/cmfb_ota.png) ![strongarm](doc/strongarm.png)

signoff/cismix.toml gives every leaf its layout key and its merged netlist
as its `extracted` key, so every bench of that configuration, the
calibration included, simulates the extracted leaves, and no leaf of it is
simulated from its schematic. The model bench and the noise estimate are the
exceptions inside the core: they run the schematics of rf_gm, lo_quad and
fold_out with their wire estimates, because the flat extraction of the core
cannot be split into its three parts (design review R18), beside the other
four leaves from their extractions.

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
leaf cells netlisted from xschem/. The benches of the sign-off replace the
core and the four other leaves with their merged extractions.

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
| `make` | netlists the leaves, builds the search library and the GDS of the five drawn blocks and runs every bench at the typical corner |
| `make layout` | runs layout/BLOCK.tcl in Magic for mixer_core, bias, trim_dac, cmfb_ota and strongarm to write build/layout/BLOCK.gds, and extracts each with its fingers merged into build/layout/BLOCK_merged.spice |
| `make layout-rc` | compares the gain case's operating point on the resistive and the capacitance-only extraction at typical (doc/layout.rst) |
| `make plot` | plots each GDS into doc/BLOCK.png |
| `make test` | builds everything, runs the Tcl tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make margins` | runs the margins bench on the schematic at every corner and both temperature ends (the core's device margins) |
| `make crossings` | runs the block benches at the corner crossings of runs/crossings.toml |
| `make comparator-offset` | runs strongarm alone for 10 seeds at each corner (runs/comparator.toml) |
| `make ota-study` | reads the OTA's tail margin beside its tail_range figure, and the loop's phase margin against the OTA's unity-gain frequency, on the schematic OTA (runs/ota.toml) |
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
`make test`. `make test` runs the six configurations side by side and prints
each one's log when all have ended.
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
core with its current table, grounds and LO shields, doc/leaves.rst the four
other drawn leaves and their own configurations, doc/common_mode.rst the
output common-mode loop, its range over mismatch and its release time, and
doc/noise.rst the
noise estimate and its cross-check.
