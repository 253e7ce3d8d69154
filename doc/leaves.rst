Drawn leaves
============

Besides the core, the four other analog leaves of cismix are drawn: bias,
trim_dac, cmfb_ota and strongarm. Each has one Magic script in layout/ that
sources the shared procedures of layout/draw.tcl, places the kit's own
devices and draws the wires between them (`make layout`). Each script starts
with a table of its DC branch currents at the fast corner, 85 °C and 1.98 V,
about a tenth above the simulated figures, and sizes its via arrays and
straps from it with the margin of 1.5 over the kit's average DC limits at
90 °C that the core uses. Every guard ring and tap ties to VSS, and every port
is labelled on metal in the top cell. The merged extraction of each leaf
(layout/extract.tcl and layout/merge_fingers.tcl) is what every bench of
signoff/cismix.toml simulates, and what the leaf's own configuration signs
off through its `extracted` key.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (µm)
     - Area (µm²)
     - Devices, schematic and merged extraction
   * - bias
     - 160 × 81
     - 12 960
     - 12 and 15
   * - trim_dac
     - 69.9 × 67.9
     - 4 748
     - 116 and 51
   * - cmfb_ota
     - 97.5 × 74.7
     - 7 283
     - 6 and 9
   * - strongarm
     - 51.6 × 69.0
     - 3 560
     - 49 and 50

The merged extraction keeps the dummies as devices, so a leaf can have more
devices there than in its schematic. The areas are the sign-off's area figure
of each configuration.

Own configurations
------------------

Each leaf has its own configuration, signoff/BLOCK.toml, which includes the
locked signoff/analog_block.limits.toml (kind analog and the three corners).
It asks for zero DRC errors in KLayout's deck and in Magic's full rules, an
LVS match in netgen, and the rows below, which are the project's own. Each
row comes from a short bench of the leaf with its neighbours as in cismix,
from their merged extractions, and holds at every corner without mismatch.
Mismatch is judged on the whole mixer, in the calibration rows of
signoff/cismix.toml. Every leaf also has a current_table row at the fast
corner, the worst ratio of a simulated branch current to its table entry
(layout/current_table.tcl), and a current_density row, the worst ratio of a
branch current to the capacity of a cut cluster or strap on its path
(layout/current_density.py), both bound at 1.0.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Row
     - Bound
     - Typical
     - Slow
     - Fast
   * - bias
     - mirror_error, largest error of IBRF, IOTA and IDAC against 52, 1 and
       0.5 times IREF (%)
     - ≤ 15
     - 5.29
     - 5.85
     - 8.33
   * - trim_dac
     - lsb, differential step of one code with the fold nodes at VDD - 0.3 V
       (µA)
     - 0.9 to 1.15
     - 1.025
     - 0.978
     - 1.059
   * - trim_dac
     - step_error, largest one-code step error over the 63 steps, with and
       without HALF (LSB)
     - ≤ 0.25
     - 0.022
     - 0.060
     - 0.065
   * - trim_dac
     - half_step, step of HALF over the mean one-code step (LSB)
     - 0.4 to 0.6
     - 0.503
     - 0.494
     - 0.508
   * - cmfb_ota
     - dc_gain, open-loop gain at 10 Hz, worst of -40 °C and 85 °C (dB)
     - ≥ 26
     - 38.2
     - 38.2
     - 37.4
   * - cmfb_ota
     - unity_gain, into the compensation and the core's CMFB gates, greatest
       of -40 °C and 85 °C (MHz)
     - ≤ 2.5
     - 1.85
     - 1.59
     - 2.16
   * - cmfb_ota
     - tail_range, fall of both inputs at which the supply current drops
       5 %, least of -40 °C and 85 °C (mV)
     - ≥ 65
     - 221
     - 131
     - 310
   * - strongarm
     - decision_errors, wrong decisions at inputs of 1 mV to 1.5 mV of
       either sign from the IF-side impedance
     - 0
     - 0
     - 0
     - 0

The figures come from `signoff run signoff/BLOCK.toml` on the merged
extraction of each leaf, in the CI run of a fresh clone at commit fd10124. The strongarm decision bench also prints the
threshold of the comparator in 0.25 mV steps: 0.124 mV at typical, 0.124 mV
at slow and 0.374 mV at fast.

bias
----

The nmos mirrors M1 to M5 on IREF stand in one row of two-finger units that
reads the same from both ends, with a dummy finger at each end. The pmos
mirrors M6, M8 and M9 on PM are interdigitated in one row, the VBP diode M10
stands beside the 26 fingers of M7 that it copies, the cascode replica M11
sits over R1 and the quad replica M12 over R2. The VCM reference divider R3
over R4 and the resistors R1 and R2 each lie between two dummy bodies. The
current table holds IBRF and the two rails, and the bench reads 0.532 mA of
IBRF at fast (ratio 0.909 at worst, the VDD rail). The current density reads
0.615 at worst.

The planted fault iref_diode_half draws and netlists one two-finger unit of
the IREF diode M1 as M2, so the diode has half its width and every nmos
mirror carries about twice its current. mirror_error reads about 200 %.

trim_dac
--------

The 64 unit sources, the ten units of the reference diode and the half-LSB
unit form one array of seven rows of eleven 4/4 µm pfet_01v8_lvt devices in a
ring of dummies. Rows 4 to 6 are rows 2 to 0 turned through 180°, so every
bit and the diode have their centroid on the half-LSB unit in the middle, and
bit 0, a single unit, pairs with an inner dummy. The steering switches and
their drivers sit below the array, and FP and FN run on two parallel metal2
tracks that every switch pair reaches. The current table reads 0.934 at
worst (the diode), and the current density 0.155.

The steps bench sweeps the 64 codes at DC with and without HALF, with each
fold node held at VDD - 0.3 V through the core's fold-node impedance (230 Ω
and 1.3 pF) and IDAC from the drawn bias. The rows hold down to a headroom of
0.17 V and fail at 0.16 V, where lsb reads 0.90 µA at slow. At 0.3 V a unit
keeps at least 96 mV of Vsd - Vdsat on the schematic (fast), against the
50 mV that the gain bench used to read from a unit by instance path, so the
fold_headroom row of signoff/cismix.toml holds the gain case's fold nodes at
least 0.3 V below VDD.

The planted fault half_lsb_half_width draws and netlists the half-LSB unit at
2 µm instead of 4 µm. half_step reads 0.27 to 0.28 in signoff/trim_dac.toml,
and the same patch is planted against half_step in signoff/cismix.toml.

cmfb_ota
--------

The transistors stand in one column inside their own tap rings: the tail M5
and the IOTA diode M6 at the bottom on one shared source, the input pair as
ABBA in the middle (M1 on VCM, M2 on VREF, two fingers each) and the pmos
mirror as ABBA at the top, each row with a dummy finger at each end. The
8.8 pF compensation MIM, nine units of 22 µm in a 3 × 3 array, stands beside
the column with its top plate on OUT and its bottom plate on the VSS rail.
The current table reads 0.900 at worst and the current density 0.048.

The open-loop bench holds the OTA between the drawn bias (IOTA and VCMREF),
the core's two sense resistors into VCM, and the gates of the core's CMFB
devices with their degeneration resistors, with a slow servo that holds OUT
at its operating point. tail_range replaces the Vds - Vdsat of the tail
device, which an extracted netlist cannot read: `make ota-study` reads both
on the schematic, and a die whose tail margin is exactly 50 mV reads 51 to
64 mV of range, so the bound of 65 mV fails wherever the former 50 mV margin
did. The loop reaches 45° of phase margin with an OTA unity-gain frequency of
2.20 MHz at slow and 85 °C up to 3.22 MHz at fast and 85 °C, and the bound of
2.5 MHz lies between them. The cmfb row of signoff/cismix.toml judges the
loop's phase margin itself.

The planted fault ota_compensation_third draws and netlists the compensation
as three of its nine units. unity_gain reads 3.7 to 6.1 MHz.

strongarm
---------

The input pair is a 2 × 2 common-centroid quad of two-finger lvt quadrants
with a dummy at each row end, with the charge-return row of M46 and M47 above
it and the tail switch on the axis below. The latch, the precharge devices
and the QP and QN inverters are mirror images about the axis, with CLKI on
the axis in metal4. The two crossings that no mirror image can draw, DP with
DN and QP with QN, are adjacent tracks between like neighbours. The clock
gate, the reset, the SR latch and the output buffer sit in one row pair above
the shared VDD rail. The current table holds the supply and CLK currents
averaged over a clock period while the comparator decides, and reads 0.919
at worst. The current density reads 0.062.

The input wiring cannot be drawn as mirror images, because the lower row of
the quad has INN on the left and INP on the right while the pins lie the
other way round. It is balanced instead, so that INP and INN see the same
coupling to CLKD, DP, DN and TAIL. The lower row takes each quadrant's gates
on its own track, drawn on across that quadrant's tail strips, and the two
inputs cross to their risers on two tracks below, which those tracks screen
from the row. The charge-return row reads INN INP INP INN INP INN INN INP, so
its halves are mirror images with the inputs exchanged. INP takes its gates
on one track at the top of that row and INN on one at the bottom, and both
input risers run past the row, so each crosses the CLKD track once. Each CLKD
strip of that row is contacted at its middle alone (a fifth of the diffusion
contact and a single via), which keeps its metal away from the gates. The
merged extraction (`make build/layout/strongarm_merged.spice`) gives the
wiring couplings below.

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - INP
     - INN
   * - CLKD
     - 1.519
     - 1.511
   * - own drain (DP for INP, DN for INN)
     - 1.978
     - 1.986
   * - other drain
     - 0.491
     - 0.500
   * - TAIL
     - 2.420
     - 2.407

With the extracted comparator, the calibration bench at slow with two
mismatch samples (`signoff sim signoff/cismix.toml cal --corner slow
--samples 2`) reads kick_cm 15.5 mV, kick_diff 2.40 mV and decision_error
1.13 mV. The same run with strongarm simulated from its schematic reads
13.0 mV, 1.67 mV and 0.74 mV. The differential kick of a small residual is
the same in both (1.1 mV to 1.3 mV), and the largest one comes with the
40 mV residual of an early trial.
It follows the common-mode kick, which is larger than the schematic's because
the wiring on DP, DN and CLKI slows the discharge of the pair, so that the
return of M46 and M47 leads it.

The decision bench drives the comparator from the IF-side impedance of the
core with the IF load, at a common mode of VDD/2, with its own gated clock,
through a rising and a falling sweep of the input in 0.25 mV steps. A tenth
of a femtofarad more wiring on DP than on DN moves the threshold by about
1.1 mV, so every node of the latch is drawn as the mirror image of its
partner, and DP and DN read 13.703 fF and 13.707 fF in the extraction.

The planted fault input_quadrant_narrow draws and netlists one quadrant of M1
with 4 µm fingers, which moves the threshold by about +6 mV. decision_errors
reads 6 at every corner.
