Design notes
============

Each entry is a design failure met while building cismix, with its cause and
the fix. Every figure is from a schematic simulation with the kit's models,
unless the entry says that it comes from the extracted layout. Where a bench of
signoff/cismix.toml or signoff/mixer_core.toml made it, the bench is named. The other
figures come from block benches run during design, which are not kept in the
project, and the figures of the first core came with a behavioural stand-in
for the common-mode loop.

Common-mode OTA mirror at slow
------------------------------

A first cmfb_ota with a pfet_01v8 mirror of 2/1 µm put the mirror node at
0.29 V at slow and -40 °C, which pushed the input device into triode. The
mirror devices are now pfet_01v8_lvt of 8/2 µm.

Common-mode error of the first OTA
----------------------------------

With 10/0.5 µm inputs the common-mode error had a sigma of about 4 mV over 10
mismatch seeds. Inputs of 20/2 µm and a mirror of 8/2 µm bring it to about
1.6 mV, and the phase margin of the loop stays above 65° at every corner.

Trim DAC settling with a differential load
------------------------------------------

With 2 pF between the IF outputs as well as 2 pF from each output to VSS, the
differential time constant at slow is about four times that of the plan. A
16-unit step of the DAC (code 100000 to 110000) leaves 9.7 mV of a 53 mV step
40 ns after the code changes, against 0.4 mV without the 2 pF across
(`signoff sim signoff/cismix.toml dac_step --corner slow`, schematic). The
trials of bits 4, 3 and 2 therefore get one more clock cycle and are decided
140 ns after the code changes, when 0.13 mV is left. Every bench carries the
heavier load. The logic bench later showed that the other trials need the
extra cycle too (see the search decided before the DAC settled, below).

Common-mode loop phase margin at fast and cold
----------------------------------------------

With 4.1 pF at the OTA output the common-mode loop crossed 0 dB at 6.0 MHz
with 44.3° of phase margin at the fast corner and -40 °C (cmfb bench). The
CMFB part of fold_out has a gm of about 0.31 mS rather than the planned
0.25 mS, because its range must reach 110 µA at every corner. The OTA
capacitor is now 60 × 60 µm (about 7.3 pF at typical), which moves the
crossover to 3.7 MHz and gives 60.4° there.

Kit model bin with a negative Dsub
----------------------------------

nfet_01v8 at W of 4 µm with two fingers and L between 0.8 µm and 1.05 µm
falls into a model bin whose Dsub is negative, and ngspice stops. The NMOS
mirrors of bias use L of 1.5 µm with every device at least 8 µm wide, and the
comparator's latch devices use one finger.

Mirror ratio of the RF pair
---------------------------

The first rf_gm mirror reference sat in another model bin than M1 and M2
(the kit bins by total width) and at twice their Vds, so the pair current
moved by 10 % over the corners. The reference is now 8 µm in four fingers of
the same 2 µm finger width as the pair, with a res_high_po in its drain that
brings its Vds down to that of the pair. The ratio stays within 2.69 to 2.83
against 2.75.

Gain lost at the fold node
--------------------------

The first core gave 17.6 dB at typical. At the fold node the cascode's input
resistance of about 820 Ω competed with about 1.5 kΩ of shunt from M7's output
resistance, the CMFB part and the quad drains. M9 and M10 were made four times
wider and M7 and M8 moved to L of 1 µm, which gives 19.6 dB.

Common-mode loop at a rail with the LO running
----------------------------------------------

The LO raises the pair's average Vds from 0.31 V to 0.43 V and its current by
about 8 %, so the fixed part of M7 and M8 first left the CMFB part no room at
fast and -40 °C. The LO bias resistor and the fixed part (30 units of the VBP
diode) were retuned. The startup bench, which holds the LO at rest, then gave
an OTA output at least 0.51 V from either rail, and this figure was first
published as the margin. With the LO running the output sits lower. The gain
bench now reads the OTA output over its window with the LO at 0 dBm, and
`signoff sim signoff/cismix.toml gain --corner slow --at temp=-40` (merged
extraction of the core) gives 0.339 V above VSS at slow and -40 °C, against
0.523 V from the startup bench at the same point. The rows
ota_output_low_margin_lo_running and ota_output_high_margin_lo_running hold
the 0.2 V margin at the running point.

LO gate bias
------------

The plan asks for an LO gate bias from a replica of the quad over the pair. A
diode-connected pair replica at L of 0.15 µm has a Vth of about 0.73 V at
slow, which would put VLO near 1.7 V. The replica in bias is one quad device
over a res_high_po instead, and the gain bench shows the pair at least 0.15 V
from triode over the LO period at every corner.

Comparator with memory
----------------------

The first strongarm drove the SR latch's NAND gates from the latch nodes
directly. Their load depended on the previous decision, so a ±1 mV input gave
the previous answer. Two inverters on each side now buffer the latch nodes.

Comparator glitches at slow and cold
------------------------------------

At slow and -40 °C both latch nodes sagged to about 0.6 V before
regenerating and tripped both buffers, which gave a pulse on DEC. The first
buffer inverters now have a low trip point (weak 0.5/0.5 µm PMOS). The delay
from CLK to DEC at slow rose from 2.5 ns to 7.6 ns, well inside the 40 ns low
phase.

Comparator input pair size
--------------------------

Input devices of about 10 µm² gave an offset sigma of about 2.4 mV from the
kit's mismatch models. The pair is now 36 µm² per device, and 24 seeds at
typical gave 1.7 mV.

Search outputs at time zero
---------------------------

When RST_N is low from time zero the RTL never sees a falling reset edge, and
the outputs of sar_cal sat at 000000 until the first CLK edge. The outputs are
now held at their reset values while RST_N is low.

Termination resistor body
-------------------------

Magic's res_high_po generator draws the body 0.16 µm shorter than the length
it is given. R1 of rf_gm at 0.5 µm came out with a body 0.34 µm long, which
fails the 0.35 µm minimum width of a p+ poly resistor in Magic's DRC. R1 is
now 0.51 µm long in the schematic and the layout, which adds about 0.6 Ω to
the 100 Ω termination.

Gain lost in the drawn core
---------------------------

The first extraction of the drawn core gave 19.08 dB at the typical corner and
85 °C (core_gain, extracted), against 19.31 dB for the schematic without wire
estimates (`signoff sim signoff/cismix.toml gain --corner typical --at
temp=85`). The extracted deck was rerun with parasitic capacitors removed, in
runs that are not kept in the project. It gave 19.50 dB with none of them,
19.32 dB without those on the four gate nets and 19.27 dB without those on
the quad sources DP and DN.

The DC blocks and LO couplers had their bottom plates on the gates, which
left about 14 fF to ground on each gate, most of it from the plate, in a
divider with the 0.8 pF coupling capacitor. The four capacitors are now turned so that their bottom
plates load the RF and LO pins, which are driven through 50 Ω and 25 Ω, and
each gate is left with about 6 fF to ground. Each quad source also lost one
of its two metal3 risers from the pair, which leaves about 23 fF on DP and on
DN, most of it inside the pair and quad rows. The extracted core now gives
19.20 dB at typical and 85 °C, 0.11 dB below the schematic.

Half-LSB source at a quarter LSB
--------------------------------

The first trim_dac switched half a unit current (two units in series) from VSS
into FN. One LSB steers a whole unit from FN to FP and moves the differential
output by 2·I_unit·RL, while a current into one fold node moves it by that
current times RL only, so the half-LSB step was a quarter LSB. The search then
left a residual between -3/4 and +1/4 LSB, and the offsets after trim leaned
negative. The dac_step bench reads 0.24 for that source at typical. The
half-LSB source is now one whole unit switched between VSS and FN, and
half_step_lsb reads 0.500 at typical and slow and 0.4997 at fast
(`signoff sim signoff/cismix.toml dac_step --corner CORNER`, schematic). The
half_step row holds it between 0.4 and 0.6.

Calibration run stopped with the extracted core
-----------------------------------------------

With the extracted core in place of the schematic, 9 of 10 cal runs at slow
stopped with "Timestep too small" exactly at a rising CLK edge (1.0995 µs,
1.2995 µs or 1.3995 µs), while the same samples on the schematic finished.
The extracted core has one transistor for each finger, each with its own
wiring capacitance, and the stop falls on the CLK source's breakpoint, where
the gated comparator fires. The node that ngspice named was a source branch,
and the cause inside the circuit was not traced further. A rerun of slow
sample 1 with a shunt of 1 TΩ on every node only moved the stop to 1.2995 µs.
With reltol at 1e-4 the sample finished in 574 s of CPU time with 3.3 mV
after trim, and with Gear's method in 305 s with 2.8 mV, both at code 30
after 12 cycles (ngspice on the deck that `signoff sim signoff/cismix.toml
cal --corner slow --samples 2` wrote, extracted core). The cal deck now
integrates with Gear's method.

Fold bench with the quad at rest
--------------------------------

The first fold bench of the model let the pair and quad set the fold nodes'
operating point with the LO at rest. All four quad devices then conduct, and
through both pair drains they join FP and FN, so the differential load read
3.27 kΩ at slow against 4.14 kΩ with ideal current sinks at the fold nodes. In
operation each fold node sees one pair drain at a time. The bench now holds
the quad gates in one LO phase at the peak swing (±0.315 V about VLO), which
gives 4.10 kΩ. The quad's own output conductance takes the remaining 1 %.

Search decided before the DAC settled
-------------------------------------

The first search gave the trials of bits 4, 3 and 2 one extra cycle. On the
logic bench, with the model's IF pole of 26 ns fitted at slow, 525 of 70940
checks failed, each a final code one LSB from the best one. Bits 1 and 0
were decided 40 ns after their code step, when a 2-unit step of 8.1 mV still
lacked 1.7 mV, and the 16-unit step of bit 4 still lacked 0.3 mV after its
extra cycle. The cal rows had passed, because a residual of that size lies
within the 15 mV limit. Every trial after the first now waits one extra
cycle and the trial of bit 4 two (a two-bit settling count in sar_cal), so
the search takes 15 cycles and the logic bench passes with a worst residual
of 2.17 mV against 2.23 mV. The cal bench reads the offset after trim from
1.90 µs to 2.00 µs, 140 ns after DONE, and stops at 2.0 µs.

Common-mode step read as ringing
--------------------------------

The startup bench steps 10 µA into each output at 3.2 µs and reads
cm_step_ringing_pct, the undershoot below the final value over the step's
peak. Its trough was taken from 3.2 µs, before the peak, so a common mode
still falling at 4 µs read as ringing: 34.5 % at slow and -40 °C on the
extracted core. The trough is now taken from the time of the peak. In
`signoff sim signoff/cismix.toml startup --corner CORNER --at temp=-40,85`
(extracted core) the figure reads 0 and 0.08 % at slow and 9.0 % and 4.8 % at
fast, at -40 °C and 85 °C. At slow and -40 °C the common mode falls without
undershoot but is still 16 mV above its value before the step 0.8 µs after
it. No row bounds this figure.

DAC step bench with the LO at rest
----------------------------------

The dac_step bench first ran with the LO pins grounded. All four quad
devices then conduct and join FP and FN through the pair drains, as in the
first fold bench of the model, so the bit-0 step read 3.10 mV at typical
against 3.87 mV fitted by the model bench, and the 16-unit step settled with
a shorter time constant than in operation. The bench now runs the LO at
0 dBm from 2 × 25 Ω with RF silent, as in the search, and reads each level as
a 2 ns mean. `signoff sim signoff/cismix.toml dac_step --corner CORNER`
(extracted core) gives a bit-0 step of 3.79 mV at typical, 3.97 mV at slow
and 3.38 mV at fast, half_step_lsb of 0.4996, 0.4997 and 0.4945, and a
residual of 0.17 mV, 0.26 mV and 0.13 mV 140 ns after a 16-unit step. At
slow the step leaves 13.4 mV of 63.2 mV after 40 ns, a time constant of
25.8 ns against the 26.0 ns that the model bench fits. The copy of the output
path without 2 pF across the outputs was dropped, because each LO-running
copy costs about six CPU minutes a corner.

LO shield beside the MIM caps
-----------------------------

The first shield between the LO couplers and the DC blocks was drawn in the
2 µm gap that the first layout left between them. KLayout and Magic reported
capm.11: the kit requires 1.34 µm between a MIM cap and unrelated metal3, so a
metal3 shield needs a gap of at least 3.3 µm. The DC blocks now sit 1.5 µm
lower, which leaves a 3.5 µm gap with the shield in its middle, and the RF
pins reach the bottom plates from below as before.

Fold tap beside the VCMFB riser
-------------------------------

The via2 array that joins the FP riser to the source row's FP track is three
cuts long and came within 0.12 µm of the VCMFB riser in metal3 (met3.2). The
VCMFB riser now leaves the gate tracks at x = -5.5 µm instead of -4 µm.

Comparator kickback on the IF outputs
-------------------------------------

The cal bench showed the IF common mode falling by 49 mV at each gated rising
CLK edge and rising by 44 mV at each falling edge (`signoff sim
signoff/cismix.toml cal --corner typical --schematic --samples 16 --seed 2`).
The cause is the channel charge of the 36 µm² input pair of strongarm. In
reset the pair pulls TAIL up to about VCM - Vth and carries almost no
channel, and when the tail switch closes the pair ends in triode with its
full channel, whose charge comes from the 2 pF loads of the IF outputs. A
copy of each input device (M46, M47) now has its source and drain on CLKD,
which rises with the internal clock, so it gives back about the charge that
the pair takes. Its driver (M48, M49, 3 µm and 1.5 µm wide) is sized so that
the two charges move at about the same rate. In strongarm alone, fed through
5 kΩ into 2 pF at typical, a driver of 8 µm and 4 µm left a peak of +30 mV,
and one of 1 µm and 0.5 µm a peak of -24 mV. The cal run above now gives a
common-mode kick of 17.2 mV to 17.8 mV and a common mode at the decision of
0.871 V to 0.880 V, against 0.840 V to 0.848 V before.

Logic bench parameters left stale by the comparator's charge return
-------------------------------------------------------------------

M46 and M47 of strongarm add about 0.3 pF of gate capacitance to each IF
output, which lengthens the IF pole at slow from 26.0 ns to 27.1 ns. The
model bench at slow then read logic_parameters_error_pct = 4.141 against the
committed model/parameters/slow.svh, and the row logic_parameters missed
(`make model-parameters`, schematic). The copy was refitted with the same
target. On the new parameters the logic bench still has no failure, with a
worst residual of 2.196 mV against its bound of 2.23 mV (`tclsh
rtl/logic.tcl logic`), so the search keeps 0.03 mV of margin at slow. The
dac_step bench carries no comparator and does not see the added load.

Trim code 000000 at the operating point
---------------------------------------

The operating point of the gain and cal decks read IFP - IFN = -97.4 mV on
the extracted core (-97.7 mV on the schematic core) with mismatch off, and
TRIM5 to TRIM0, DONE, HALF and CMP_EN all low. d_cosim sets every output to
zero when it loads and does not run the model during the operating point or
at time zero. Verilator's first evaluation comes with the first accepted time
step, where sar_cal's reset gating gives code 100000, so TRIM5 rose at 1.1 ns
(the d_cosim delay of 1 ns and half of the 200 ps bridge edge). Every bench
therefore started from code 000000 instead of the reset code, and the IF
outputs spent their first tens of nanoseconds settling from about -100 mV.

The cosim wrapper now sends TRIM[5] inverted, and the netlist inverts it back
at the d_cosim port (`~trim5_d`), so all zeros on the d_cosim outputs is the
reset state (100000, DONE, HALF and CMP_EN low). The wrapper's first
evaluation under reset then changes no output, and an event port inversion
adds no delay, so the search keeps its timing. sar_cal itself is unchanged,
and the logic bench and the reset test still pass.

A copy of the gain and cal decks with an `op` and a print of the first time
point (`signoff sim` on a scratch configuration, typical, extracted core)
gives the figures below. The mean of IFP - IFN from 150 ns to 250 ns is the
cal bench's offset_before_mv window, read on a copy of the cal deck that stops
at 251 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - TRIM5 to TRIM0 at the operating point
     - 000000
     - 100000
   * - IFP - IFN at the operating point and at 0+ (mV)
     - -97.4
     - 1.54
   * - IFP - IFN from 150 ns to 250 ns, cal deck (mV)
     - 1.857
     - 1.947

The cal bench itself (`signoff sim signoff/cismix.toml cal --corner typical
--samples 0`, extracted core) now gives offset_before_mv = 1.9471, as the
copy did, and ends the search at code 31 after 15 cycles, with DONE at
1761.2 ns.

Comparator ramp of the model bench under mismatch
-------------------------------------------------

The model bench failed at the comparator under mismatch (`signoff sim` at
typical with two samples, on a scratch configuration that gives the model
bench a row with samples). comparator.sp ramps the differential input by
±2.4 mV at its sources, which is ±2.0 mV at the comparator's pins after the
5 kΩ and 50 kΩ divider, about 1.5 sigma of the comparator's offset. Both
samples had an offset below the ramp (-2.75 mV for sample 1 on a ramp of
±8.3 mV), so DEC stayed high throughout, the edge measure found no rise and
ngspice reported it as an error, which stopped the bench.

The deck now reads DEC at the foot, top and end of the ramp before it
measures the edges, and runs the edge measures only when DEC reads low, high
and low there. When DEC is high or low throughout, model/model.tcl moves the
ramp's centre by 3.6 mV towards the offset and runs the deck again, at most
8 times, so adjacent ramps overlap and the search reaches about 26 mV at the
pins. Any other pattern of DEC, a search that turns back and a search that
runs out of steps stop the bench with an error. Without mismatch the ramp
stays centred and the deck runs once, so the fitted figures at typical are
unchanged (cmp_offset_mv = 0.0012, gain_db = 19.763, gain_error_db = 0.184,
ip1db_dbm = -8.76). With two samples the bench now completes, with
cmp_offset_mv of -2.808 mV and -2.169 mV, each found on the ramp moved one
step down.

Common-mode loop at a rail in some dies
---------------------------------------

Two of the ten slow calibration samples of CI (4 and 7) started with the OTA
output VCMFB at VDD and took about a microsecond to come down, so the IF
common mode sat about 175 mV under VCMREF until after the first decisions of
the search. `signoff sim signoff/cismix.toml startup --corner slow --samples
8` gave 40.9 mV and 44.9 mV of common-mode error in those two dies against
the start-up row's 20 mV, and 0.178 V and 0.153 V of OTA output margin
against 0.2 V. The rows themselves run without mismatch, so CI passed.

The cause was the RF pair's mirror. The pair copied an 8/0.15 µm reference
in its own row, fed from a PMOS mirror of IREF, and the operating point over
200 draws at slow (`make cm-current` on that core) gave a sigma of 59 µA in
the pair current and 29 µA a side in the current that the CMFB part must
supply, against a CMFB part that carried about 30 µA at rest at slow and
cut off at a VCMFB of about 0.66 V. In 44 of the 200 draws the OTA output
ended within 0.2 V of VDD.

The reference is now a pair-sized device (24/0.15 µm) in the pair's
common-centroid row, fed from units of the VBP diode like the fixed part of
the fold sources, so that the bias errors cancel between the pair and the
fixed part. The CMFB part became an lvt device with about twice the range,
and the fixed part lost four units a side to centre the operating point. The
sigma is now 15.0 µA a side at slow, and the range rows hold four sigma
injected at every corner at both temperature ends. doc/common_mode.rst gives
the runs. The repair cost 0.6 mW of supply power at typical, because the
reference now carries a pair device's current, 0.6 dB of gain at fast and
85 °C, where the CMFB part carries about 190 µA a side close to the fold
node, and 3.4° of the worst phase margin (54.4° at typical and -40 °C).

DAC steps read in a transient
-----------------------------

The first steps bench of trim_dac stepped the code every 50 ns in one
transient. The gate node that every unit shares recovers over about 200 ns
after each switching edge, with the largest glitches at the major carries, so
half_step read 0.39 near code 0 and about 0.05 LSB of each step error came
from settling. The steps bench now sweeps the 64 codes at DC, with and
without HALF. The settling of the DAC into the IF load is judged by the
dac_settling row of signoff/cismix.toml, which reads 0.19 mV 140 ns after a
16-unit step at typical with the extracted trim_dac (`signoff sim
signoff/cismix.toml dac_step --corner typical`).

DAC step error on the merged extraction
---------------------------------------

On the merged extraction of trim_dac the step error reads 0.060 LSB at slow
and 0.065 LSB at fast, against 0.02 to 0.03 LSB on the schematic, where each
unit is its own device. The kit's corner models move a device's threshold by
an amount that depends on its width, and the merge turns each bit into one
device of the bit's whole width while bit 0 stays a single 4 µm unit, so bit
0 and the half-LSB unit read about 1.3 % low against the other bits. The
drawn array is not the cause, and the units on silicon are identical. The
effect is kept, because it errs on the side of a larger error, and the
step_error row's reason states it.

Compensation plates of the OTA
------------------------------

The first drawing of the OTA's compensation MIM joined the units' plates only
when there were three rows of them, so a one-row array was open in LVS. The
joining bars now overlap each unit's own plate and bottom contact for any
number of rows.

Comparator kick with the extracted strongarm
--------------------------------------------

With strongarm simulated from its first merged extraction, the calibration
runs read a larger comparator kick than with its schematic: at slow with two
samples (`signoff sim signoff/cismix.toml cal --corner slow --samples 2`)
kick_cm rose from 13.0 mV to 16.1 mV, kick_diff from 1.67 mV to 2.04 mV and
decision_error from 0.74 mV to 1.22 mV, and the first CI run with every leaf
extracted (commit 41e306f) read a kick_diff of 3.53 mV at fast against the
bound of 4 mV. The extraction coupled INP 1.0 fF more to CLKD than INN,
because INP took the gates of the charge-return row on the nearer of two
tracks at both ends of the row, over a longer span. INN had 0.24 fF more to
TAIL and about 0.16 fF more to each drain, because its track in the lower
quad row ran beside the row while that of INP crossed beneath it. The
imbalance put a step of about 0.4 mV on IFP - IFN at every clock edge.

The charge-return row now reads INN INP INP INN INP INN INN INP, with INP on
one gate track at the top and INN on one at the bottom and both input risers
past the row. Its CLKD strips are contacted at their middle only, which cuts
the CLKD coupling by about two thirds, and the lower quad row takes each
quadrant on its own track and crosses on two tracks beneath it. Every input
coupling now agrees within 0.013 fF. The same ten fast samples read a
kick_diff of 3.19 mV at worst against 3.53 mV and a kick_cm of 21.96 mV
against 22.85 mV (`signoff sim signoff/cismix.toml cal --corner fast
--samples 10`). The common-mode kick stays above the schematic's, because the
wiring on DP, DN and CLKI slows the discharge of the pair, so that the return
of M46 and M47 leads it. In copies of the decision bench at typical with
wiring taken out of the extracted netlist (not kept), removing all of it
brings the kick's peak from 20.7 mV to 15.0 mV, and
narrowing M46 and M47 from 18 µm to 16 µm would bring it to 16.3 mV. That
change was not made.

Offset of the first drawn comparator
------------------------------------

The first drawing of strongarm read a threshold of about -1.8 mV on its
merged extraction without mismatch, and the decision bench made six wrong
decisions at ±1 mV. The QN track ran beside the CLKI track, with 0.5 fF
more coupling to CLKI than QP had, QP and QN differed by 0.19 fF in all,
and DP had 0.32 fF more coupling to TAIL than DN. Schematic runs with added
capacitance showed that 0.1 fF on DP moves the threshold by about +1.1 mV
and 0.1 fF on QP by about +0.6 mV. The latch is now drawn as an exact
mirror image about the axis, with the QP and QN inverters inside it and one
drain riser for each quadrant, and DP and DN read within 0.004 fF of each
other. The first drawing also left the VDD and VSS ports cut off from the
device sources, because its metal1 and metal2 rails had no vias between
them, which LVS found; the rails are now metal1 only.

Slow-corner model parameters left stale by the extracted leaves
---------------------------------------------------------------

The first CI run with every leaf extracted (commit 41e306f) met
logic_parameters with 1.948 % against its bound of 2 %, and after the
comparator's input couplings were balanced the model bench's fit at slow
differed from model/parameters/slow.svh by 4.225 %. The comparator's fitted
offset at slow had moved from 0.001 mV on the schematic leaves to 0.167 mV
on the extracted ones, and the fold offset from 1.96 mV to 2.00 mV. `make
model-parameters` wrote the fit again, the row reads 0 in the CI run of
fd10124, and the logic bench on the new parameters finds no failure, with a
worst residual of 2.074 mV against 2.163 mV.
