Output common-mode loop
=======================

The IF common mode is held at VCMREF (0.5·VDD) by cmfb_ota, whose output
VCMFB drives the CMFB part of the fold sources (M11 and M12 in fold_out).
Each fold node is fed by a fixed part (M7, M8) biased from VBP and by the
CMFB part, and it gives up the pair's share through the quad and the fold
current VCMREF/RL through the cascode into the load. The CMFB part supplies
what is left, so its range must cover that remainder in every die, at every
corner, with the LO at rest and with the LO running. This page gives the
design of that range and the runs behind it. Every figure names its run, and
each run simulates the extracted core unless it says schematic.

Design
------

The remainder depends on the pair current (M1 + M2, about 0.9 mA), the fixed
part (about 1.0 mA) and the fold current, and its spread over dies comes
almost entirely from the pair. The pair copies a reference device in rf_gm,
so the pair current moves with the threshold difference between the
reference and the pair devices, at a gm/Id of about 10 per volt.

The repaired core uses three measures:

- The reference is M3 of rf_gm, 24/0.15 µm in 12 fingers, one finger more
  than a pair device and at its length. It sits in the pair's row, in the
  order A BB AA CC BB AA CC BB CC CC AA CC BB AA CC BB AA B (A is M1, B is
  M2, C the reference), so that the three centroids coincide. R4 drops the
  reference's drain to the pair's drain voltage within 25 mV at every
  corner.
- The reference current (about 0.5 mA) comes from 26 units of the VBP
  diode (M7 of bias, 416/1 µm), the same units that make the fixed part. The
  pair current and the fixed part then share every error of the IREF mirrors
  and of the VBP diode, and these cancel in the remainder, because the two
  currents are nearly equal.
- The CMFB part is pfet_01v8_lvt, 96/0.35 µm a side, over 4.0 µm
  degeneration resistors (about 1 kΩ). The low threshold moves its cut-off
  from about 0.66 V of VCMFB to about 1.15 V at slow and -40 °C, so the OTA
  output has about 0.95 V of usable range there instead of 0.45 V. The fixed
  part went from 30 to 26 units a side to place the operating point near the
  middle of that range, and the compensation MIM of cmfb_ota from 60 to
  66 µm a side to keep the phase margin above 55°.

Spread of the common-mode current
---------------------------------

benches/cm_current.sp takes the operating point of the whole IP with the
LO at rest on the schematic core, and prints the device currents. need_ua is
the current that the CMFB part would supply to each fold node with the
outputs at VCMREF, the CMFB current corrected by the fold current times the
common-mode error, so it can be read in a die whose loop has left its range.
`make cm-current` runs it for 200 draws at each corner (about 2 s a draw),
and a 500 ns transient of the same circuit with the LO running for 20 draws
at slow (benches/cm_current_running.sp).

.. list-table::
   :header-rows: 1

   * - figure (sigma over 200 draws, µA)
     - before, slow
     - typical
     - slow
     - fast
   * - pair current M1 + M2
     - 59
     - 39
     - 42
     - 37
   * - reference current IBRF
     - 5.1
     - 10.4
     - 11.5
     - 9.6
   * - fixed part M7 + M8
     - 30.1
     - 20.2
     - 22.5
     - 18.6
   * - need_ua, each side
     - 29.2
     - 14.2
     - 15.0
     - 13.7

The first column is the core before the repair (the same command at commit
9e1dff6), whose reference was 8/0.15 µm in its own row, fed from a PMOS
mirror of IREF. There need_ua spread from -97 to +51 µA a side over the 200
draws at slow around a nominal 17 µA, and the CMFB part, which carried 30 µA
at rest and cut off below zero, left VCMFB within 0.2 V of VDD in 44 of the
200 draws, with a common-mode error over 20 mV in 41 of them.
In the repaired core need_ua lies between 53 and 145 µA at slow, and VCMFB
between 0.71 and 0.93 V.

With the LO running, the 20 draws at slow give a sigma of need_ua of
15.8 µA around a mean of 139 µA, against 15.0 µA around 91 µA at rest, so the
LO moves the operating point by about 50 µA a side and leaves the spread
within the sampling error of 20 draws (about 16 %).

Range
-----

The cm_range bench of signoff/cismix.toml injects four times 17 µA, the
largest recorded sigma rounded up, into each IF output in both signs, and reads the
common-mode error, VCMFB and the drop across each CMFB degeneration resistor
at the operating point with the LO at rest and at the end of a 500 ns run
with the LO running. It runs at every corner at -40 °C and 85 °C (rows
cm_range_error, cm_range_ota_low and cm_range_cmfb_on). The drop is the CMFB
part's current times about 1 kΩ, and it falls to zero at cut-off.

.. list-table::
   :header-rows: 1

   * - point
     - worst error (mV)
     - least VCMFB (V)
     - least drop (mV)
   * - typical, -40 °C
     - 2.6
     - 0.80
     - 60
   * - typical, 85 °C
     - 3.6
     - 0.90
     - 101
   * - slow, -40 °C
     - 3.5
     - 0.58
     - 28
   * - slow, 85 °C
     - 3.2
     - 0.67
     - 82
   * - fast, -40 °C
     - 4.0
     - 0.97
     - 95
   * - fast, 85 °C
     - 8.8
     - 1.06
     - 127

The figures come from `signoff sim signoff/cismix.toml cm_range` on the
extracted core. The worst error at fast and 85 °C is at -4σ with the LO
running, where the CMFB part carries about 310 µA and its drain-source
voltage falls to about 0.15 V. The least drop, 28 mV (about 25 µA), is at
+4σ with the LO at rest at slow and -40 °C, the end of the range nearest
cut-off.

Start-up and gain over mismatch
-------------------------------

The start-up and gain rows run without mismatch in CI, so both benches were
run over the first 8 draws at slow (`signoff sim signoff/cismix.toml startup
--corner slow --samples 8` and the same for gain), before and after the
repair, on the extracted core.

.. list-table::
   :header-rows: 1

   * - figure, worst of the 8 draws
     - before
     - after
     - row
   * - start-up common-mode error (mV)
     - 44.9 (draw 7), 40.9 (draw 4)
     - 4.1
     - at most 20
   * - start-up OTA output from VDD (V)
     - 0.153 (draw 7), 0.178 (draw 4)
     - 0.75
     - at least 0.2
   * - start-up OTA output from VSS (V)
     - 0.40
     - 0.77
     - at least 0.2
   * - gain window OTA output from VSS, LO running (V)
     - not run
     - 0.66
     - at least 0.2
   * - gain window OTA output from VDD, LO running (V)
     - not run
     - 0.85
     - at least 0.2
   * - conversion gain (dB)
     - not run
     - 20.63 to 21.23
     - at least 12

Calibration samples
-------------------

The cal post step prints, in every sample, the common-mode error averaged
over the ten LO periods before RST_N rises (cm_error_release_mv) and over the
last 100 ns of the run (cm_error_done_mv), the least VCMFB from 10 ns on
(vcmfb_low_margin_v) and the least drop across a degeneration resistor from
10 ns on (cmfb_cutoff_margin_mv). `signoff sim signoff/cismix.toml cal
--corner slow --samples 8` gave the figures below before and after the
repair. Samples 4 and 7 are the dies that started with VCMFB at VDD.

.. list-table::
   :header-rows: 1

   * - sample
     - release (mV), before
     - release (mV), after
     - drop (mV), before
     - drop (mV), after
   * - 1
     - -15.26
     - -1.65
     - 6.22
     - 114.98
   * - 2
     - -8.02
     - 5.57
     - 58.65
     - 101.65
   * - 3
     - -20.87
     - 5.82
     - 5.05
     - 136.07
   * - 4
     - -177.08
     - 1.66
     - -2.74
     - 119.55
   * - 5
     - -4.65
     - 4.02
     - 57.26
     - 117.75
   * - 6
     - 0.85
     - -0.90
     - 30.38
     - 159.37
   * - 7
     - -171.30
     - 4.22
     - -2.78
     - 142.12
   * - 8
     - -15.51
     - 0.75
     - 77.41
     - 122.54

Over the 10 calibration samples at each corner of the CI run of eedeeb4 the
common mode at the release of RST_N reads -3.5 to 2.3 mV at typical, -1.6 to
5.8 mV at slow and -6.2 to 2.1 mV at fast, and after DONE -6.1 to 2.7 mV at
worst. VCMFB stays at least 0.66 V above VSS (slow), and the drop across a
degeneration resistor at least 92 mV (slow), 144 mV at typical and 184 mV at
fast (rows cal_cm_release, cal_cm_done, cal_ota_low and cal_cmfb_on).

LO start
--------

benches/lo_start.sp starts the LO from rest to 0 dBm at time zero with RST_N
held low and prints the time after which the common mode, averaged over
each LO period, stays within 20 mV of VCMREF (`make lo-start`, which runs
runs/lo_start.toml).

.. list-table::
   :header-rows: 1

   * - run
     - settle time (ns), before
     - settle time (ns), after
   * - typical
     - 161.6
     - 129.4
   * - slow
     - 212.7
     - 146.5
   * - fast
     - 140.4
     - 128.2
   * - slow, 8 draws
     - 185.7 to 1181.6
     - 133.5 to 156.3

Before the repair dies 4 and 7 took 1156 ns and 1182 ns, and die 3 took
255.9 ns, just past the release of RST_N that every bench uses. After it the
slowest of the runs settles at 156 ns, so the datasheet asks for RST_N to be
released at least 200 ns after the LO reaches its level, and the benches
keep their release at 255 ns.
