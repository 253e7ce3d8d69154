Design review
=============

The plan of cismix was reviewed against the specification before design work
started, by working concrete cases through it at the worst corner. Each fault
that could be shown is listed below with its fix and the bench or run that
covers it. A second reading of the plan added R11. The status column says what
has been run so far. A run named in this first table is a schematic
simulation unless it is marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - A sign comparator leaves a residual in [0, 1 LSB), 4.3 mV at slow. A
       StrongARM of ordinary size has a 6.5 mV sigma, so the worst of 10
       samples with the residual and settling exceeds 15 mV.
     - A half-LSB source is steered to FN during the search only, so the
       residual is within ±½ LSB. Comparator inputs of about 10 µm² each
       keep the offset sigma at or below 2 mV.
     - offset_trimmed row, 10 seeds at every corner (cal bench).
       `make comparator-offset`, 10 seeds at each corner. The logic
       bench sweeps the untrimmed offset over ±153 mV with comparator
       offsets of 0 and ±9 mV, at 60 % and 40 % duty, and requires the
       residual within the comparator offset + ½ LSB + 0.2 mV.
     - Met with every leaf extracted, worst 3.2 mV at slow in the CI run
       of fd10124. Comparator sigma at most 0.93 mV (slow) on the
       extracted comparator (`make comparator-offset`). Logic bench met
       on the model with the slow parameters, worst residual 2.074 mV
       against 2.163 mV (`tclsh rtl/logic.tcl logic`, CI run).

   * - R2
     - high
     - With the outputs at 0.42·VDD the OTA and comparator inputs sit at
       0.68 V at slow and -40 °C, where a regular NMOS pair leaves about
       0.05 V for its tail.
     - Output common mode at 0.5·VDD and nfet_01v8_lvt inputs in cmfb_ota
       and strongarm.
     - cmfb bench prints ota_tail_margin_v, bound by the project's row
       ota_tail_margin. cmfb and startup rows at every corner and both
       temperatures.
     - Met on the schematic, least tail margin 0.13 V at slow,
       -40 °C.

   * - R3
     - high
     - A regular PMOS cascode needs a gate near 0.1 V at ss, 1.62 V, -40 °C.
     - pfet_01v8_lvt cascodes at L of 0.35 µm or more, gate from a
       tracking replica in bias.
     - margins bench (`make margins`, schematic) prints m7_margin_v and
       m9_margin_v at every corner, and the gain bench prints
       dac_margin_v, bound by the row dac_unit_margin. `make crossings`
       runs the same at fast, 85 °C and 1.62 V.
     - Met on the schematic, least 0.145 V (M9 at slow, 85 °C). At
       fast, 85 °C and 1.62 V M7 keeps 0.18 V, M9 0.23 V and the DAC
       unit 0.21 V (corner crossings document).

   * - R4
     - high
     - With 0.67 mS in the CMFB part and an OTA gain of 30 the CM loop has
       about 13° of phase margin against the 2 pF loads.
     - OTA gm about 0.1 mS, degenerated CMFB part about 0.25 mS and about
       4 pF at the OTA output.
     - cmfb_phase_margin row at every corner and both temperatures.
       The startup bench steps the output common mode by 10 µA a side
       and prints cm_step_ringing_pct.
     - Met on the schematic, least 60.4° at fast, -40 °C, after
       the OTA capacitor was raised (design notes).

   * - R5
     - medium
     - The fold current spreads from 150 µA to 240 µA over the corners. If
       the CMFB part cannot cover it, the OTA output sits at a rail.
     - Fixed part of M7 and M8 below the least need, CMFB part from 0 to
       at least 110 µA each side.
     - startup bench prints ota_low_margin_v and ota_high_margin_v at
       every corner and both temperatures, bound by the rows
       ota_output_low_margin and ota_output_high_margin.
     - Met on the schematic, OTA output 0.51 V or more from
       either rail (slow, -40 °C).

   * - R6
     - medium
     - An enable that follows the second synchroniser edge reads the MSB
       from the SR latch's power-up state.
     - CMP_EN changes on a falling CLK edge, the first gated high phase
       evaluates 100000 and RST_N clears the SR latch.
     - cal bench at every corner. The logic bench presets the
       comparator latch to the wrong decision and to X before its first
       gated edge at ±60 mV, and runs a plain -60 mV case.
     - Met. The preset never reaches the code, and the -60 mV case
       ends within ½ LSB (logic bench, model).

   * - R7
     - medium
     - At 60 % duty the 40 ns low phase is 3.85τ at slow and leaves 1.8 mV
       of a 64 mV step.
     - Settling budget taken on the 40 ns phase, and the cal bench runs
       CLK at 60 % high.
     - offset_trimmed and cal_cycles rows, CLK 60 % high.
     - Met on the schematic.

   * - R8
     - medium
     - A fixed 1.0 V LO bias drops the quad source node to 0.25 V at slow,
       -40 °C, and the pair leaves saturation at the LO crossings.
     - LO gate bias from a replica of quad over pair.
     - margins bench (`make margins`, schematic) prints m1_margin_v and
       m2_margin_v at every corner and at the crossings.
     - Met on the schematic, least 0.15 V at slow, 85 °C.

   * - R9
     - medium
     - A model with only a cubic pair term reports a compression point that
       the transistors do not have.
     - The model clips the cascode current at twice the fold current and
       the output at the swing where the fold_out DC sweep's slope has
       halved, both fitted at every corner (model document).
     - `make compression`: the model and the transistor gain case at
       -30, -15 and -10 dBm at slow, recorded in the model document.
     - Recorded. At -15 dBm the transistors lose 0.26 dB and the model
       0.04 dB, and at -10 dBm 1.96 dB and 1.90 dB. The model's
       compression point at slow is -11.2 dBm.

   * - R10
     - medium
     - About 67 ngspice runs may take 45 minutes on 8 cores.
     - Cal bench shortened, circuit faults aimed at short benches.
     - CPU time recorded in the CI time document.
     - Recorded. With the extracted core, the 2.0 µs cal transient,
       dac_step with the LO running, the model and the logic, CI takes
       59 min of wall time and 362 CPU minutes, over the 30-minute aim.

   * - R11
     - medium
     - If the next stage's 2 pF also sits between the outputs, each side
       sees 4.3 pF. At slow τ is 20 ns, the 40 ns low phase is 2τ, and a
       16-step move after the first decision is still 9.3 mV short at the
       second decision.
     - Every bench that has the IF outputs carries 2 pF to VSS on each side
       and 2 pF with 50 kΩ between them. The trials of bits 4, 3 and 2 got
       one extra clock cycle. Once the logic bench ran on the model's 26 ns
       pole, every trial after the first got one extra cycle and the trial
       of bit 4 two, 15 cycles in all, and the offset after trim is read
       from 1.90 µs to 2.00 µs (design notes).
     - dac_step bench at slow, with the LO running: a 16-unit step
       leaves 13.4 mV of 63.2 mV after 40 ns and 0.26 mV after 140 ns,
       where one extra cycle decides (an earlier run with the LO at rest
       gave 0.4 mV after 40 ns without the 2 pF across the outputs).
       offset_trimmed and cal_cycles rows run with the heavier load, and
       the logic bench checks every decision on the model.
     - Fixed. 15 cycles at every corner, against 16.

Second round
------------

The first circuit was then read as netlists and waveforms, together with the
plan for the drawn core, the model and the logic. The findings below came
from the CI run of the first circuit and from hand calculation. Runs named
as extracted simulate mixer_core from its layout, capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R12
     - high
     - The half-LSB source switched half a unit between VSS and FN. That
       moves the differential output by ½·I_unit·RL, a quarter of the LSB
       step of 2·I_unit·RL, so the residual after trim lay in [-¾, +¼]
       LSB and leaned negative.
     - One whole unit switched between VSS and FN.
     - dac_step prints half_step_lsb at every corner, bound by the row
       half_step.
     - Fixed. half_step_lsb reads 0.4996 at typical, 0.4997 at slow and
       0.4945 at fast (dac_step with the LO running, extracted core).

   * - R13
     - medium
     - In the loop the comparator decided wrongly on settled inputs of
       several millivolts (fast sample 4: -1.7 mV and -5.1 mV, 7.65 mV
       left after trim), more than its standalone offset explains.
     - The cal post step prints decision_error_mv. The comparator offset
       target measures strongarm alone with the IF-side impedance, the
       LO-rate ripple and the gated clock.
     - decision_error_mv in every cal sample. `make comparator-offset`,
       10 seeds at each corner, recorded in the comparator offset
       document.
     - Over the 10 fast samples with the extracted core and the whole
       half-LSB source, decision_error_mv is at most 0.63 mV and the
       worst offset after trim 1.77 mV (`signoff sim
       signoff/cismix.toml cal --corner fast`). The standalone sigma is
       0.98 mV at typical, 0.95 mV at slow and 1.92 mV at fast, and fast
       sample 4 alone has -4.78 mV, which explains the first circuit's
       in-loop error (comparator offset document).

   * - R14
     - medium
     - The dac_step residual and the headroom figures of R2, R3, R5 and
       R8 were printed and bound by nothing.
     - Rows of the project's own in signoff/cismix.toml: half_step and
       dac_settling on dac_step, dac_unit_margin on gain,
       ota_tail_margin on cmfb, ota_output_low_margin and
       ota_output_high_margin on startup. The core's device margins go
       to the margins target (R16).
     - signoff run of signoff/cismix.toml.
     - Rows in place and run by CI at every corner.

   * - R15
     - low
     - Five of seven schematics were typed out by four generator scripts
       in two languages, so each size had two sources.
     - rf_gm, lo_quad, fold_out, bias, cmfb_ota and strongarm are plain
       xschem schematics. Only trim_dac, a regular array, keeps its
       generator (xschem/trim_dac_gen.tcl).
     - Reading.
     - Fixed.

   * - R16
     - high
     - Once mixer_core is extracted flat its devices are renumbered, so
       the gain bench's saved vectors of M1, M2, M7 and M9 vanish and the
       post step fails every gain row.
     - The CI decks print pin-node figures and, until trim_dac was drawn,
       the margin of a trim_dac unit (R35). They no longer include
       spice/mixer_core.spice, because mixer_core is a listed cell. The
       core's margins moved to the margins bench, which `make margins`
       runs with `--schematic` at every corner.
     - gain rows on the extracted core. `make margins`, recorded in the
       corner crossings document.
     - Fixed. gain and gain_typical run on the extracted core.

   * - R17
     - high
     - The planted fault dc_block_small patched rf_gm's schematic, which
       no longer reaches the simulation once the core is drawn.
     - Once every leaf is drawn, a circuit fault is a design slip carried by
       both a leaf's schematic and its layout script, so that LVS still
       matches, and it is aimed at the leaf's own row, which runs in
       seconds: iref_diode_half (one unit of the IREF diode drawn as its
       neighbour) at mirror_error of signoff/bias.toml,
       half_lsb_half_width (the half-LSB unit at half its width) at
       half_step of signoff/trim_dac.toml and of signoff/cismix.toml,
       ota_compensation_third (three of the nine compensation units) at
       unity_gain of signoff/cmfb_ota.toml, and input_quadrant_narrow (one
       quadrant of M1 with 4 µm fingers) at decision_errors of
       signoff/strongarm.toml.
     - faults checks of the four leaves' configurations and of
       signoff/cismix.toml.
     - Caught in the CI run of fd10124: mirror_error 180 % to 202 %,
       half_step 0.272 to 0.285 LSB in signoff/trim_dac.toml and 0.276 to
       0.286 LSB in signoff/cismix.toml, unity_gain 3.7 to 6.1 MHz and six
       wrong decisions at every corner.

   * - R18
     - high
     - Block benches cannot isolate the pair, quad or fold stage inside
       the flat extracted core, so a model fitted on the schematic would
       be compared with an extracted gain.
     - The model bench includes the schematic netlists of rf_gm, lo_quad
       and fold_out by path, places the core's wire estimates in each of
       its decks, and runs its own transistor gain case on those leaves.
     - model_gain row at every corner (model bench).
     - Met on the schematic, gain error 0.18 dB at typical, 0.20 dB at
       slow and 0.19 dB at fast (`signoff sim signoff/cismix.toml model
       --corner CORNER`).

   * - R19
     - high
     - A model with the pair fitted into a fixed drain voltage misses the
       quad source node (1.3 dB), and a 10 ns output pole hides the
       settling of R11.
     - The conversion transconductance comes from rf_gm and lo_quad with
       the quad drains held at the fold-node voltage, and RL and the pole
       from fold_out with the full IF load, the trim DAC and the
       comparator.
     - model_gain row and the logic bench, which reads the slow corner's
       fitted parameters.
     - Met on the schematic. The fitted pole is 23.8 ns at typical,
       26.0 ns at slow and 20.8 ns at fast, and the switching efficiency
       0.913 to 0.936.

   * - R20
     - medium
     - Icarus never runs the reset branch when RST_N is low from time
       zero, so an X state is hidden by the output gating.
     - The reset test asserts RST_N by a falling edge after time zero and
       counts X on state and code. The RTL has no declaration
       initialisers.
     - logic_reset row, and the logic fault settling_reset_dropped,
       which drops the clearing of the settling count from the reset
       branch.
     - Met, unknown_outputs = 0 over six cases (`tclsh rtl/logic.tcl
       logic_reset`). With the fault applied to a copy it reads 6.

Third round
-----------

The built IP was then read as netlists, layout and waveforms, and the plan
of the work that repairs it was read again (R34 to R36). Runs named as merged
simulate mixer_core from the project's own extraction with its fingers
merged (layout/merge_fingers.tcl), capacitance only. Runs named as one-finger
simulate the sign-off's own extraction. R35 came with the drawing of the
other four leaves, whose runs simulate every leaf from its merged
extraction. R32 and R33 belong to the IIP2 trim, which is not built yet, and
are not listed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R21
     - high
     - Every via of the drawn core was one cut. The pair's VSS via1 carried
       0.50 mA against 0.29 mA a cut, the fold via2 0.66 mA against
       0.48 mA, and 0.23 µm of n-ring metal1 carried VDD.
     - A table of branch currents at the fast corner and 85 °C heads
       layout/mixer_core.tcl, and every array and strap on a DC path is
       sized from it with a margin of 1.5. layout/current_density.py reads
       the built GDS and the paths list and prints the worst ratio of
       current to capacity.
     - current_density row of signoff/mixer_core.toml. Planted fault
       fold_tap_single_cut, which draws the fold taps on the source row as
       single cuts again.
     - Met, worst ratio 0.75 at a fold riser against 1.86 for the earlier
       layout by hand. The fault reads 1.50 and is caught.

   * - R22
     - high
     - LO reached the RF pins through coupler-to-block and VLO coupling,
       -65.6 dBm into 100 Ω at typical (one-finger extraction).
     - A VSS-tied shield of metal1 to metal4 over a substrate tap between
       each LO coupler and its DC block, and VLO joined above the quad on
       metal4, away from every RF net. The gain post step prints
       lo_at_rf_dbm from a DFT of the gain window.
     - lo_at_rf row of signoff/mixer_core.toml, core_gain at every corner
       at -40 °C and 85 °C. Known-answer case conversion-4 of
       tests/measure.test.
     - Met, -139.3 dBm to -142.5 dBm over the six points (core_gain in
       the CI run of signoff/mixer_core.toml at ee94c92, merged), near the
       transient's numerical floor. The extraction holds no LO-to-RF
       coupling capacitance.

   * - R23
     - medium
     - The pair's current left through its p-tap ring, other rings reached
       VSS only through it, and M7, M8, M11 and M12 got VDD through the
       n-ring.
     - The pair's sources run on their own metal2 trunks to the VSS rail,
       each ring ties to the rail on its own, and VDD reaches the source
       row through four metal4 straps with via arrays.
     - The current_density row covers the trunks and straps. `make
       layout-rc` compares the operating point of the resistive extraction
       with the capacitance-only one at typical, outside CI.
     - Met. The IF voltages of the two extractions agree within 0.25 mV,
       so the fold currents agree within about 0.03 %, and VCMFB moves by
       2 mV at -40 °C and 9 mV at 85 °C (doc/layout.rst). A resistive
       transient did not end within 30 minutes and was not used.

   * - R24
     - low
     - The quad row M3 M5 M6 M4 was not common-centroid, and each LO phase
       ran beside the opposite fold track.
     - The row repeats M3 M5 M6 M4 M4 M6 M5 M3, with both phases contacted
       above and below it. tests/faults/quad_lo_swapped.patch was rewritten
       for the new line.
     - quad_lo_swapped fault on lvs. Centroids read from the extraction.
     - Fixed. The four centroids coincide (doc/layout.rst), and LVS still
       catches the fault.

   * - R25
     - medium
     - The logic bench read a committed copy of the slow-corner parameters
       that nothing compared with the fit.
     - The model bench at slow reads model/parameters/slow.svh and prints
       logic_parameters_error_pct, the worst difference from its own fit
       (offsets taken against the LSB where they are smaller).
     - logic_parameters row at slow. Cases written-1 and written-2 of
       tests/model.test.
     - Met, 0 % after the comparator change was refitted (`make
       model-parameters`).

   * - R26
     - medium
     - check_reset read only the gated outputs, no cut fell after DONE,
       the release 1 ns after a rising edge was never run, and the
       document said that the logic bench misses settling_reset_dropped.
     - check_reset reads state, code, trial, settling, release_sync,
       half_q, enable_q and done_q through the hierarchy, the cuts run to
       edge 16, and three searches are released 1 ns after a rising edge
       at 60 % duty.
     - logic_bench row.
     - Met, 3981 searches, 3 cuts after DONE, longest search 15.59
       periods. On a patched copy the logic bench reads 9857 failures for
       settling_reset_dropped (doc/logic_bench.rst).

   * - R27
     - high
     - No noise figure.
     - The noise bench estimates the noise figure in parts (R34) at every
       corner.
     - noise_figure row, nf_dsb_db at most 21 dB.
     - Met, 16.9 dB at slow, 18.6 dB at typical and 20.0 dB at fast in the
       CI run at ee94c92, an estimate on the schematic core with its wire
       estimates
       (doc/noise.rst). M7 and M8 and the pair M1 and M2 each give about
       40 % of the noise power, so the pair's share is as large as the fold
       sources'.

   * - R28
     - medium
     - The OTA output margin was published with the LO at rest, 0.18 V
       too high, and the common-mode loop was never seen with the LO
       running.
     - The gain bench reads the OTA output over its window with the LO at
       0 dBm, and the cm_step bench steps the output common mode by 10 µA
       a side with the LO running. The design note was corrected.
     - ota_output_low_margin_lo_running and
       ota_output_high_margin_lo_running on gain, cm_step_undershoot on
       cm_step, every corner at -40 °C and 85 °C.
     - Met in the CI run at ee94c92 (merged). Least OTA output 0.341 V
       above VSS at slow and -40 °C against 0.523 V with the LO at rest.
       Undershoot at most 13.4 % (fast, -40 °C) against 20 %.

   * - R29
     - medium
     - The comparator's input pair took its channel charge from the IF
       outputs, a common-mode kick of 46 mV at each gated edge.
     - Copies of the input devices on CLKD (M46, M47) give the charge back
       at each evaluation. The cal post step prints kick_cm_mv,
       kick_diff_mv and decision_cm_v in every sample.
     - kick_cm and kick_diff rows, 10 samples at every corner. Cases of
       tests/measure.test on the kick figures.
     - Met. Common-mode kick 49 mV before and 17 mV after at typical
       (doc/comparator_offset.rst). In the CI run at ee94c92 (merged) the
       kicks are at most 21.6 mV and 3.13 mV and the largest settled input
       decided wrongly 2.27 mV (fast), within the row decision_error of
       3.8 mV. The comparator's own sigma at fast is 1.29 mV with M46 to
       M49 in place (`make comparator-offset`), so 2.27 mV is within
       twice that too. The 3.06 mV errors
       of the review came from seeds that were not recorded and were not
       repeated.

   * - R30
     - low
     - The termination was 58 % contact head.
     - Three parallel strips of 5.73 µm by 4.0 µm, with the body 80.4 % of
       the value.
     - s11 rows.
     - Met, S11 at most -20.5 dB over the corners and both temperature
       ends (CI run at ee94c92), against -22.3 dB with the single strip.

   * - R31
     - medium
     - CI took 58 min 45 s and 362 CPU minutes.
     - The levers of R36.
     - CI time on a fresh clone, doc/ci_time.rst.
     - Met. `bash .ci/run` on a fresh clone of ee94c92 took 20 min 32 s
       and 137 CPU minutes, with both configurations in SIGNOFF PASS.

   * - R34
     - high
     - A held-phase .noise at 2 MHz hides the switches' noise, counts the
       pair's 2 MHz noise at full gain and sees no source noise.
     - After the quad by .noise at 2 MHz in a held phase, the pair, source
       and termination at 2.448 GHz and 2.452 GHz times (2/π)² per
       sideband, the switches through their average transconductance
       2I/(πA).
     - noise bench, and `make noise-check`, a seeded trrandom transient of
       one commutated path, run once outside CI.
     - Met. The cross-check reads 0.61 dB over the prediction, within its
       statistical spread of about 0.5 dB (doc/noise.rst).

   * - R35
     - high
     - Drawing the leaves voids device probes again. The gain bench saved a
       trim DAC unit's Vds and Vdsat and the cmfb bench read the OTA's tail
       device by instance path, so once trim_dac and cmfb_ota were extracted
       the gain run would fail at all seven points and cmfb at all six.
     - The DAC's compliance became the lsb, step_error and half_step rows of
       signoff/trim_dac.toml, run with the fold nodes 0.3 V below VDD, and
       the gain bench prints the fold-node headroom from FP and FN, bound at
       0.3 V by the fold_headroom row. The OTA tail became the tail_range row
       of signoff/cmfb_ota.toml, the fall of both inputs at which the OTA's
       supply current drops 5 %. The layout keys were switched one leaf at a
       time (bias, trim_dac, cmfb_ota, strongarm), with the gain and cmfb
       benches run at typical after each.
     - fold_headroom, steps and tail_range rows. `signoff sim
       signoff/cismix.toml gain --corner typical --at temp=27` and `signoff
       sim signoff/cismix.toml cmfb --corner typical` after each key.
     - Met. After each key in turn the gain read 19.276, 19.274, 19.275 and
       19.270 dB, the fold headroom 0.404 V, and the worst phase margin
       54.3°, 54.3°, 54.9° and 54.8°. At 0.3 V of headroom a DAC unit keeps
       at least 96 mV of Vsd - Vdsat on the schematic, against the former
       50 mV bound. A tail whose margin is exactly 50 mV reads 51 to 64 mV of
       tail_range (`make ota-study`, schematic), under the bound of 65 mV.

   * - R36
     - medium
     - CI could not reach 30 minutes in the planned order of levers.
     - The benches simulate the core from the project's own extraction with
       its fingers merged through nf and the total width, the
       configurations run side by side, and the circuit faults moved to
       short benches. Every drawn leaf is signed off on the same merged
       extraction from its first landing, which makes trim_dac 51 devices
       in place of 116.
     - CI time on a fresh clone, doc/ci_time.rst.
     - Met. The merged extraction halves a gain run (97 s against 224 s)
       with the same gain to 0.001 dB. After a later machine and new rows
       had taken CI to 45 minutes, the run with every leaf drawn and
       extracted took 26 min 55 s and 189.8 CPU minutes (fd10124).

Fourth round
------------

The repaired IP was run over mismatch draws and its waveforms were read node
by node, and the plan of the repairs was read again before the work started
(R42 to R46). R45 belongs to the IIP2 trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R37
     - high
     - In 2 of the 10 slow calibration dies the OTA output started at VDD
       and slewed for about 1 µs, so the IF common mode sat about 175 mV
       under VCMREF through the gain window and the first decisions. The
       same dies missed the start-up rows (40.9 and 44.9 mV, OTA margin
       0.178 and 0.153 V), which run without mismatch.
     - As R42 to R44: the pair-current spread cut at its source, the CMFB
       part's range sized for four sigma, rows with the current injected
       and rows over every calibration sample.
     - `signoff sim signoff/cismix.toml startup --corner slow --samples 8`
       and the same for gain; cm_range rows; cal_cm_release, cal_cm_done,
       cal_ota_low and cal_cmfb_on rows.
     - Met. After the repair the start-up error is at most 4.1 mV and the
       OTA output at least 0.75 V from either rail in the 8 slow draws, and
       the gain case keeps it 0.66 V from VSS and 0.85 V from VDD with the
       LO running (extracted core). doc/common_mode.rst.
   * - R38
     - medium
     - The LO at the RF pins was read on the mismatch-free netlist, the
       floor of a symmetric circuit (-139 to -143 dBm), while mismatch
       draws read -92 to -125 dBm.
     - The lo_at_rf row runs over 10 samples at every corner from
       benches/lo_leak.sp, the LO alone with a window of 490 LO periods
       after the loop has settled.
     - lo_at_rf row of signoff/mixer_core.toml.
     - Met. -94.4 dBm at worst (slow) in the CI run of eedeeb4, against
       -85 dBm, while the mismatch-free core reads -139 to -142 dBm in the
       gain window.
   * - R39
     - medium
     - The core's current table was typed by hand, and the current-density
       check reads it, so a change of bias could leave it stale.
     - layout/branch_currents.tcl reads every branch of the table from an
       operating point of the extracted core at fast, 85 °C and 1.98 V,
       with VCMFB at VSS, at both ends of the trim code, and the table is
       set about a tenth above it.
     - current_table row of signoff/mixer_core.toml.
     - Met. 0.922 at worst (pair_drain).
   * - R40
     - low
     - decision_error's reason quoted the comparator's sigma before its
       charge return, so the bound read as twice a sigma that no longer
       held.
     - The bound stays at 3.8 mV, about three times the present worst
       sigma of 1.29 mV, and the reason says so.
     - decision_error row.
     - Met.
   * - R41
     - low
     - The datasheet's plots and the core's margins predated the repairs,
       and the model bench failed its comparator measure under mismatch.
     - Plots remade, `make margins` rerun, and the comparator ramp of the
       model bench moved towards an offset outside it.
     - `make plots`, `make margins`, the model bench with samples on a
       scratch configuration.
     - Met. The plots and their figures in doc/datasheet.rst come from the
       present design, the margins in the README and
       doc/corner_crossings.rst from `make margins` on it (least 0.142 V,
       M9 at slow and 85 °C), and the model bench completes with two
       samples (doc/design_notes.rst, comparator ramp of the model bench).
   * - R42
     - high
     - The spread of R37 came from the pair's 8/0.15 µm reference. Over
       200 slow draws the pair current had a sigma of 59 µA and the current
       that the CMFB part must supply 29.2 µA a side, against about 30 µA
       that it carried at rest.
     - A 24/0.15 µm reference in the pair's common-centroid row, fed from
       units of the VBP diode like the fixed part of the fold sources, so
       that the bias errors cancel between the two.
     - `make cm-current`, 200 draws at each corner.
     - Met. 14.2, 15.0 and 13.7 µA a side at typical, slow and fast.
   * - R43
     - medium
     - A five-transistor OTA cannot slew from a rail several times faster
       and keep its phase margin, and a nominal slow die moved VCMFB about
       0.17 V when the LO started, about 250 ns against the release at
       255 ns.
     - No die may reach a rail. The release time is taken from a measured
       LO-start step and stated in the datasheet.
     - `make lo-start`, every corner and 8 slow draws.
     - Met. The common mode settles within 20 mV in 128 to 156 ns, so the
       release stays at 255 ns and the datasheet asks for 200 ns.
   * - R44
     - medium
     - Rows on the calibration samples show failure, not margin, and
       defend only the most extreme of ten fixed draws, never at fast and
       cold or slow and hot.
     - A deterministic row at six points with four sigma of common-mode
       current injected in both signs, LO at rest and LO running, the rows
       on the calibration samples kept as a cross-check.
     - cm_range_error, cm_range_ota_low and cm_range_cmfb_on rows.
     - Met. With 4 × 17 µA, at most 8.8 mV of error (fast, 85 °C), VCMFB at least 0.58 V
       and the CMFB part at least 28 mV on (slow, -40 °C).
   * - R45
     - high
     - An IIP2 trim that splits the quad's gate bias opens a noise and
       offset path that the plan took as cancelled.
     - The gates are biased through about 1 to 2 kΩ, and the noise bench
       counts the split nets' noise.
     - The IIP2 study and its noise row.
     - Open. The IIP2 trim is not built.
   * - R46
     - medium
     - Rows bounded on today's fixed draws fail a working design when
       later work redraws them.
     - Worst-of-ten bounds lie at three sigma or more of the recorded
       spread, and each row's reason states the sigma that it rests on.
     - The new rows of this round and decision_error.
     - Met for the rows of this round.
