Design review
=============

The plan of cismix was reviewed against the specification before design work
started, by working concrete cases through it at the worst corner. Each fault
that could be shown is listed below with its fix and the bench or run that
covers it. A second reading of the plan added R11. The status column says what
has been run so far. Every run named here is a schematic simulation.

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
       The comparator offset make target and the logic bench sweep are
       not built yet.
     - Met on the schematic, worst 7.7 mV at fast. Open for the
       make target and the logic bench.

   * - R2
     - high
     - With the outputs at 0.42·VDD the OTA and comparator inputs sit at
       0.68 V at slow and -40 °C, where a regular NMOS pair leaves about
       0.05 V for its tail.
     - Output common mode at 0.5·VDD and nfet_01v8_lvt inputs in cmfb_ota
       and strongarm.
     - cmfb bench prints ota_tail_margin_v. cmfb and startup rows at
       every corner and both temperatures.
     - Met on the schematic, least tail margin 0.13 V at slow,
       -40 °C.

   * - R3
     - high
     - A regular PMOS cascode needs a gate near 0.1 V at ss, 1.62 V, -40 °C.
     - pfet_01v8_lvt cascodes at L of 0.35 µm or more, gate from a
       tracking replica in bias.
     - gain bench prints m7_margin_v, m9_margin_v and dac_margin_v at
       every corner. The run at fast, 85 °C and 1.62 V is not made yet.
     - Met on the schematic, least 0.14 V (M9 at slow, 85 °C).
       The crossing run is open.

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
       every corner and both temperatures.
     - Met on the schematic, OTA output 0.63 V or more from
       either rail.

   * - R6
     - medium
     - An enable that follows the second synchroniser edge reads the MSB
       from the SR latch's power-up state.
     - CMP_EN changes on a falling CLK edge, the first gated high phase
       evaluates 100000 and RST_N clears the SR latch.
     - cal bench at every corner. The logic bench with a wrong first
       decision is not built yet.
     - Search ends in 12 cycles at every corner on the schematic.
       Open for the logic bench.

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
     - gain bench prints m1_margin_v and m2_margin_v at every corner.
     - Met on the schematic, least 0.15 V at slow, 85 °C.

   * - R9
     - medium
     - A model with only a cubic pair term reports a compression point that
       the transistors do not have.
     - Model clip at the fold current and the cascode headroom.
     - Model and its -15 dBm make target are not built yet.
     - Open, listed in signoff/pending.

   * - R10
     - medium
     - About 67 ngspice runs may take 45 minutes on 8 cores.
     - Cal bench shortened, circuit faults aimed at short benches.
     - CPU time recorded in the CI time document.
     - Recorded. About 57 CPU minutes in all.

   * - R11
     - medium
     - If the next stage's 2 pF also sits between the outputs, each side
       sees 4.3 pF. At slow τ is 20 ns, the 40 ns low phase is 2τ, and a
       16-step move after the first decision is still 9.3 mV short at the
       second decision.
     - Every bench that has the IF outputs carries 2 pF to VSS on each side
       and 2 pF with 50 kΩ between them. The trials of bits 4, 3 and 2 get
       one extra clock cycle, and the offset after trim is read from 1.60 µs
       to 1.70 µs.
     - dac_step bench at slow: a 16-unit step leaves 9.7 mV after
       40 ns with 2 pF across the outputs and 0.4 mV without. The extra
       cycle decides 140 ns after the code change, with 0.13 mV left.
       offset_trimmed and cal_cycles rows run with the heavier load.
     - Held for the plan, fixed.
