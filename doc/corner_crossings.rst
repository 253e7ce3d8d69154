Corner crossings
================

The sign-off corners of signoff/cismix.toml pair slow transistors with high
resistors and capacitors, 1.62 V and -40 °C, and fast transistors with low
resistors and capacitors, 1.98 V and 85 °C. The crossings below combine the
ends of the specification's ranges in the other ways that can hurt the mixer:
a low supply with hot, fast transistors, which squeezes the fold node and the
pair, and passives that move against the transistors, which shift the fold
current VCM/RL against the current that the PMOS sources can supply. They run
outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - -40 °C
     - high
   * - fast_hot_low
     - ff
     - 1.62 V
     - 85 °C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - -40 °C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 85 °C
     - high

Note that slow_cold is the slow corner of signoff/cismix.toml itself, which is
already cold. It is run here so that every bench, the nominal calibration
included, has one run at each crossing in the same set. In the runs recorded
below, made before the common-mode repair, its gain and margins equalled those
of the margins target at the slow corner and -40 °C. The crossings were not
run again after the repair.

Runs
----

runs/crossings.toml holds the four crossings as its corners, the same
[library] and [spice] as signoff/cismix.toml, and the benches gain, margins,
s11, cmfb, startup, dac_step and cal. It adds bias_points (runs/crossings.sp),
which reads the bias of the core at the end of a 1 µs transient with RF and LO
at rest and the search held in reset. It has no limits of its own. `make
crossings` runs each bench once at each crossing, at the crossing's own
temperature, two runs at a time, with

.. code-block:: text

   signoff sim runs/crossings.toml BENCH --schematic --corner CROSSING -D crossing=CROSSING

and leaves the log of each run in build/crossings/CROSSING/BENCH.log and the
figures of each crossing in build/crossings/CROSSING/figures.txt. That is 32
ngspice runs. The calibration run is one nominal run with no mismatch samples,
so its offsets are the systematic offset of the schematic and not the worst
of 10 samples that the offset_trimmed row asks for.

Every figure on this page comes from the schematic: the xschem leaves and the
SPICE parents with their estimated wire loads, and the kit's models. No layout
of mixer_core exists yet, so no extracted figure was run, and the rows that
the specification states on the extracted core (gain of at least 12 dB, S11 of
at most -10 dB) are held here against schematic figures.

Results
-------

Each figure is the one that the named bench prints, at the crossing's own
temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
     - Bench
   * - conversion gain, RF at -30 dBm (dB)
     - ≥ 12
     - 21.01
     - 17.80
     - 18.42
     - 20.71
     - gain
   * - supply power (mW)
     - ≤ 10 at typical
     - 2.50
     - 2.67
     - 2.50
     - 3.68
     - gain
   * - least Vsd - Vsat of a DAC unit (V)
     - > 0
     - 0.290
     - 0.207
     - 0.185
     - 0.347
     - gain
   * - least Vds - Vdsat of M1, M2 over the LO period (V)
     - > 0
     - 0.180
     - 0.133
     - 0.132
     - 0.212
     - margins
   * - least Vsd - Vsat of M7 (V)
     - > 0
     - 0.244
     - 0.181
     - 0.140
     - 0.321
     - margins
   * - least Vsd - Vsat of M9 (V)
     - > 0
     - 0.229
     - 0.227
     - 0.362
     - 0.241
     - margins
   * - S11 at 2.45 GHz (dB)
     - ≤ -10
     - -24.5
     - -24.0
     - -22.2
     - -22.6
     - s11
   * - CM loop phase margin (°)
     - ≥ 45
     - 71.2
     - 71.9
     - 72.6
     - 61.4
     - cmfb
   * - CM loop unity-gain frequency (MHz)
     -
     - 1.89
     - 2.08
     - 2.25
     - 2.62
     - cmfb
   * - OTA tail Vds - Vdsat (V)
     - > 0
     - 0.133
     - 0.182
     - 0.133
     - 0.331
     - cmfb
   * - CM error 2 µs after the supply ramp (mV)
     - ≤ 20
     - 3.27
     - 4.43
     - 3.43
     - 7.79
     - startup
   * - OTA output above VSS (V)
     - > 0
     - 0.511
     - 0.725
     - 0.499
     - 0.777
     - startup
   * - OTA output below VDD (V)
     - > 0
     - 1.109
     - 0.895
     - 1.121
     - 1.203
     - startup
   * - CM step of 10 µA a side, peak (mV)
     -
     - 45.5
     - 36.5
     - 34.5
     - 46.5
     - startup
   * - CM step, undershoot below the settled level (% of the peak)
     -
     - 2.1
     - 1.5
     - 2.1
     - 6.4
     - startup
   * - DAC step of 16 units at the IF outputs (mV)
     -
     - 53.0
     - 41.6
     - 43.7
     - 50.5
     - dac_step
   * - residual 40 ns after the step, full IF load (mV)
     -
     - 9.72
     - 5.11
     - 5.39
     - 9.06
     - dac_step
   * - residual 140 ns after the step, full IF load (mV)
     - ≤ 1.8
     - 0.133
     - 0.025
     - 0.027
     - 0.115
     - dac_step
   * - residual 40 ns after the step, no 2 pF across (mV)
     -
     - 0.383
     - 0.094
     - 0.100
     - 0.336
     - dac_step
   * - offset before trim, code 100000 (mV)
     -
     - 1.85
     - 1.55
     - 1.49
     - 1.85
     - cal
   * - offset after trim, magnitude (mV)
     - ≤ 15
     - 1.93
     - 1.57
     - 1.51
     - 1.96
     - cal
   * - calibration cycles
     - ≤ 16
     - 12
     - 12
     - 12
     - 12
     - cal
   * - final trim code
     -
     - 31
     - 31
     - 31
     - 31
     - cal

Every crossing keeps every limit of the specification that its figures can be
held to: gain of at least 12 dB, S11 of at most -10 dB, phase margin of at
least 45°, CM error of at most 20 mV, offset after trim of at most 15 mV (for
the nominal run only) and at most 16 calibration cycles. Supply power is
bound at the typical corner alone, and every crossing is below 10 mW as well.
Every headroom figure of the plan is kept: the pair, M7, M9, the DAC unit and
the OTA tail stay in saturation with at least 0.13 V to spare, and the OTA
output stays at least 0.50 V from either rail, so the CMFB part of M7 and M8
keeps range in both directions. The residual 140 ns after a 16-unit DAC step,
which the trials of bits 4, 3 and 2 wait for, is within the 1.8 mV that the
offset budget allows for DAC settling. No block stopped working or missed a
row at a crossing, so no block was changed and no crossing is kept as a row of
its own. These runs used the search of that time, with 12 cycles. The search
now takes 15 cycles, and the crossings were not run again with it.

The least figures of the crossings are the gain at fast_hot_low (17.80 dB,
5.8 dB above the limit), and the pair and M7 margins at slow_passives_low
(0.132 V and 0.140 V). The bias points explain both margins.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - VLO (V)
     - 1.082
     - 0.865
     - 1.007
     - 0.969
   * - pair drain DP (V)
     - 0.288
     - 0.275
     - 0.235
     - 0.367
   * - pair current, M1 (µA)
     - 440
     - 446
     - 389
     - 561
   * - fold node FP (V)
     - 1.192
     - 1.216
     - 1.303
     - 1.428
   * - VCAS (V)
     - 0.507
     - 0.951
     - 0.626
     - 1.152
   * - M7 current (µA)
     - 556
     - 576
     - 551
     - 601
   * - M9 Vth (V)
     - 0.673
     - 0.202
     - 0.653
     - 0.229
   * - output common mode (V)
     - 0.807
     - 0.806
     - 0.807
     - 0.982

Against slow_cold, low resistors lower VLO by 75 mV, because the quad replica
in bias sits on R2, and the pair drains follow it down by 54 mV. They also
raise VCAS by 0.12 V, because the cascode replica sets the Vsd of M7 with the
drop of 20 µA over R1, so the fold node rises by 0.11 V while the current of
M7 stays within 1 %. Both margins therefore follow the resistor corner of
bias rather than the transistors, and both keep more than 0.13 V.

The CM loop has its least phase margin of the four crossings at
fast_passives_high (61.4°), which also has the highest crossover (2.62 MHz).
The sign-off corners put the least margin at the fast corner and -40 °C, so
one further cmfb run was made at fast_passives_high and -40 °C. It gave 56.5°
at 3.28 MHz with an OTA tail margin of 0.317 V, which keeps the 45° limit:

.. code-block:: text

   signoff sim runs/crossings.toml cmfb --schematic --corner fast_passives_high -D crossing=fast_passives_high --at temp=-40

Core device margins
-------------------

The margins bench runs the gain case on the schematic and prints the least
Vds - Vdsat of M1 and M2 over the LO window and of M7 and M9. It probes the
devices by their instance paths in rf_gm and fold_out, which the extracted
mixer_core renumbers, so it must always run with `--schematic` and is not part
of `signoff run`. `make margins` runs it at the three sign-off corners, each at
its own temperature and at -40 °C and 85 °C:

.. code-block:: text

   signoff sim signoff/cismix.toml margins --schematic --corner typical
   signoff sim signoff/cismix.toml margins --schematic --corner typical --at temp=-40,85
   signoff sim signoff/cismix.toml margins --schematic --corner slow --at temp=-40,85
   signoff sim signoff/cismix.toml margins --schematic --corner fast --at temp=-40,85

The logs are left in build/margins/ and the figures in
build/margins/figures.txt. The table below gives those runs of the present
core. They come from the schematic, the xschem leaves of the core with no wire
estimates, because the margins bench places none. The gain is the schematic
gain of the margins bench, which runs the same gain case as the gain bench.
At typical and 27 °C it reads 19.42 dB, against 19.29 dB from the gain bench
on the merged extraction of the core (the gain run of `make plots`).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Gain (dB)
     - M1 (V)
     - M2 (V)
     - M7 (V)
     - M9 (V)
   * - typical
     - 27 °C
     - 19.42
     - 0.162
     - 0.162
     - 0.223
     - 0.302
   * - typical
     - -40 °C
     - 20.30
     - 0.180
     - 0.180
     - 0.225
     - 0.343
   * - typical
     - 85 °C
     - 18.90
     - 0.148
     - 0.148
     - 0.228
     - 0.261
   * - slow
     - -40 °C
     - 20.91
     - 0.179
     - 0.179
     - 0.245
     - 0.226
   * - slow
     - 85 °C
     - 19.42
     - 0.145
     - 0.145
     - 0.254
     - 0.142
   * - fast
     - -40 °C
     - 19.15
     - 0.193
     - 0.193
     - 0.194
     - 0.474
   * - fast
     - 85 °C
     - 17.71
     - 0.160
     - 0.160
     - 0.192
     - 0.392

Every margin is above 0 V. The least of the pair is 0.145 V at the slow corner
and 85 °C, that of M7 is 0.192 V at the fast corner and 85 °C, and the least
of all is M9 at the slow corner and 85 °C (0.142 V). From -40 °C to 85 °C at
the slow corner, M9's Vth falls from 0.673 V to 0.437 V while VCAS rises only
from 0.507 V to 0.667 V, so the fold node falls from 1.193 V to 1.137 V and
takes M9's Vsd down with it. These bias points come from

.. code-block:: text

   signoff sim runs/crossings.toml bias_points --schematic --corner slow_cold -D crossing=slow_cold --at temp=-40,85

The margins of the four crossings in the results table above come from the
margins runs of `make crossings`, which were made on the core before its
present mirror and fold sources and were not repeated.
