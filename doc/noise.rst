Noise estimate
==============

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figure of cismix is an estimate. It is built in parts
from small-signal .noise runs of the mixer with the quad held still, and each
part is carried to the IF by the transfer that commutation gives it. The
estimate runs on the schematic core (rf_gm, lo_quad and fold_out included by
path, with the wire estimates of the core: 10 fF on each pair drain, pair
gate, quad gate and fold node), because a flat extracted core cannot be held
in one LO phase. bias, cmfb_ota, trim_dac and strongarm are their merged
extractions, which signoff supplies through their layout keys, the trim code is 100000 with the half-LSB source off, and the IF outputs carry
the full next stage (2 pF to VSS on each side, 2 pF and 50 kΩ across).

Parts
-----

The bench noise of signoff/cismix.toml runs `tclsh measure/noise.tcl`, which
simulates benches/noise.sp once at the corner that signoff gives it. The deck
holds the quad in one of two states. At rest the LO sources are silent and
the four switches sit at their crossing, each carrying half of its pair
device's current. Held, the quad gates are tied to VLO ± 0.315 V (the LO peak
at 0 dBm) through 1 mΩ, so M3 and M6 conduct and M4 and M5 are off. Zero-volt
sources between the quad drains and the fold nodes give the quad's
differential drain current as an output for .noise.

.. list-table::
   :header-rows: 1

   * - Part (figure)
     - Devices
     - Analysis
     - Transfer to the IF
   * - after the quad (est_after_quad_nv)
     - fold_out, cmfb_ota, trim_dac, bias, strongarm and the next stage's
       50 kΩ
     - .noise at 2 MHz, held, output IFP - IFN
     - direct
   * - rf_gm (est_rf_gm_nv)
     - M1, M2, the 100 Ω termination, the gate bias resistors and the
       mirror
     - .noise at 2.448 GHz and 2.452 GHz, held, output the differential
       quad drain current
     - (2/π)² per sideband, times the IF transimpedance squared
   * - source (est_source_nv)
     - the two 50 Ω halves of the RF source
     - as rf_gm
     - as rf_gm
   * - switches (est_switches_nv)
     - M3 to M6
     - .noise at 2 MHz, at rest, output the differential quad drain current
     - through the average switching-pair gm 2I/(πA), see below

The IF transimpedance is the differential IF voltage over a differential
current drawn from the fold nodes at 2 MHz, with the quad held. rf_gm and the
source are taken at the RF sidebands because in a held phase at 2 MHz the
0.8 pF DC blocks (about 100 kΩ) cut the source off, and the pair's flicker
noise and the gate resistors' noise would reach the IF at full gain, while
commutation moves them to the LO frequency. Noise of rf_gm at 2 MHz is
therefore never counted.

A switching pair acts as a differential pair only near the LO crossings.
With I the current of its pair device and A the peak differential LO at the
quad gates, its average transconductance over an LO period is 2I/(πA).
Flicker noise, slow against the LO, reaches the quad drains through that
average. White noise is sampled at every crossing and reaches them through
the average times the crossing gm, which gives the known result of
16·k·T·γ·I/(πA) for each pair. The bench reads the switches' drain noise at
the crossing, splits it into flicker and the rest by the kit's own noise
parts, and scales each share accordingly. I comes from the operating point
at rest, the crossing gm from the four switches' gm there, and A from an AC
run of the LO path at 2.45 GHz with 0 dBm from 2 × 25 Ω (0.59 V peak at
typical). Noise at the quad gates (the LO source, the couplers' bias
resistors) reaches both switching pairs with opposite signs and cancels in
the balanced quad, so it is not counted.

Noise figure
------------

The total IF density is the sum of the four parts. The source's share is
moved from the simulated temperature to 290 K, and

- nf_ssb_db is the total over the source's share in the upper sideband
  (2.452 GHz, the signal);
- nf_dsb_db is the total over the source's share in both sidebands.

The bench also prints est_gain_db, the conversion gain that the held
transfers imply, (2/π)·Gm·Z with Gm the quad drain current over the RF pin
voltage at 2.452 GHz and Z the IF transimpedance. It reads 20.0 dB at
typical, against 19.61 dB for the transistor gain case of the model bench on
the same leaves (doc/model.rst), so the held transfers overstate the commutated gain by about
0.4 dB, which applies to the rf_gm, source and switch parts alike.

Results
-------

Every figure below is an estimate on the schematic core with its wire
estimates, from `signoff sim signoff/cismix.toml noise --corner CORNER`, at
each corner's own temperature, and with `--at temp=-40,85` for the
temperature ends. Densities are differential at the IF, in nV/√Hz at 2 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_ssb_db
     - nf_dsb_db
     - Total
     - After the quad
     - rf_gm
     - Switches
     - Source
     - est_gain_db
   * - typical, 27 °C
     - 21.55
     - 18.54
     - 76.11
     - 53.12
     - 49.26
     - 21.47
     - 9.16
     - 20.00
   * - slow, -40 °C
     - 19.79
     - 16.78
     - 76.02
     - 54.06
     - 48.84
     - 19.34
     - 9.90
     - 21.32
   * - fast, 85 °C
     - 22.92
     - 19.91
     - 68.28
     - 47.02
     - 44.47
     - 20.38
     - 7.66
     - 18.26

At the temperature ends nf_dsb_db reads 17.05 dB and 19.58 dB at typical,
19.44 dB at slow and 85 °C, and 17.45 dB at fast and -40 °C. The worst case
is fast at 85 °C. The bench takes about 2 CPU seconds a corner.

The largest contributors at typical, as IF densities in nV/√Hz, are listed
below. The bench prints this list after its figures at every corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Part
     - Density
     - Share of the total
   * - M7, M8 (fold sources, fold_out), each
     - after the quad
     - 35.2
     - 21 %
   * - M1, M2 (pair, rf_gm), each
     - rf_gm
     - 34.2
     - 20 %
   * - M3 to M6 (quad), each
     - switches
     - 10.7
     - 2 %
   * - R1 (100 Ω termination, rf_gm)
     - rf_gm
     - 9.1
     - 1.4 %
   * - R1, R2 (CMFB part source resistors, fold_out), each
     - after the quad
     - 8.1
     - 1.1 %
   * - R3, R4 (loads, fold_out), each
     - after the quad
     - 6.8
     - 0.8 %
   * - RF source, both sidebands
     - source
     - 9.2
     - 1.4 %

The fold sources and the pair devices carry four fifths of the noise, in
nearly equal shares. In the held operating point at typical, M7 and M8 carry
0.58 mA each at a gm of 5.66 mS, above the pair device's 5.36 mS, and their
noise reaches the IF without the 2/π of commutation. Lowering their gm at equal current (longer devices at a larger
overdrive, or source degeneration) is the lever that leaves the gain alone.
The pair's share is high against the source's because the
100 Ω termination lets only half of the source voltage reach the gates. Flicker noise is small at 2 MHz. It is 5 % of the
fold sources' noise power and 6 % of the switches' drain noise power at the
crossing, which the average gm weighs down further. The kit's flicker model still
gives M1 about 11 % of its drain noise at 2.45 GHz, which the estimate
counts.

Row
---

signoff/cismix.toml holds nf_dsb_db to at most 21 dB at every corner (row
noise_figure). The specification sets no noise figure. The bound keeps
today's worst estimate (19.91 dB at fast) with about 1 dB for the spread of
the estimate, and doubling the noise of M7 and M8 at fast would read about
21.4 dB.

Cross-check
-----------

One commutated path is checked against a transient with the LO running. A
seeded trrandom current source (Gaussian, held for 10 ps) is placed from the
quad source node of M1 to VSS, where it stands for M1's drain noise raised by
20 dB. Its deviation is sized from the estimate's own .noise run: the drain
noise density of M1 at 2.452 GHz is M1's share of the quad drain current
noise over the transfer from that node to the quad drains. The same
estimate arithmetic then predicts the source's IF density from its
spectrum at both RF sidebands, the held transfer to the quad drains and the
IF transimpedance at each frequency of the band. The transient (LO at 0 dBm,
RF silent, 10 ps steps, 12.5 µs) is read from 0.5 µs to 12.5 µs through a
Hann window, and the measured density is compared with the prediction over
the bins from 0.5 MHz to 10 MHz.

To keep the transient short, the check's circuit (benches/noise_case.inc)
omits trim_dac and strongarm, and the prediction is made on that same
circuit. The seed is that of the sign-off header (`.option seed=1`), which also
sets the sequence of trrandom.

`make noise-check` runs `signoff sim runs/noise_check.toml noise_check
--corner typical --out build/signoff/noise_check` (schematic core with its
wire estimates, typical corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - check_sigma_ua, deviation of the trrandom source (µA)
     - 26.53
   * - check_drain_pa, drain noise of M1 at 2.452 GHz (pA/√Hz)
     - 11.87
   * - check_bins, bins of 83.3 kHz from 0.5 MHz to 10 MHz
     - 115
   * - check_measured_nv, mean IF density of the transient (nV/√Hz)
     - 302.3
   * - check_predicted_nv, mean IF density of the estimate (nV/√Hz)
     - 281.8
   * - check_ratio_db, measured over predicted (dB)
     - 0.61

The run took 702 CPU seconds. The transient reads 0.61 dB more noise than
the estimate's arithmetic predicts for this path. With 115 Hann-windowed bins
the measured mean has a spread of about ±0.5 dB (one sigma), so the two agree
within about one sigma. The excess has the sign expected from the odd LO
harmonics, which the transient folds and the estimate leaves out (at most
0.9 dB for ideal switching), less the 0.4 dB by which the held transfers
overstate the commutated gain. The rf_gm and source parts may therefore read
about 0.6 dB low. The noise figure would move by less than that, because the
source's part rises with them while the part after the quad does not. The check was run once, at typical, and is not part
of CI.

Limits of the estimate
----------------------

- Only the fundamental sidebands are counted. Noise at 3·f_LO ± f_IF and
  higher odd harmonics also folds to the IF, by (2/(nπ))² for an ideal
  square wave, which would add at most 23 % (0.9 dB) to the rf_gm and source
  parts. The capacitance at the quad sources reduces that share, and the
  finite LO slope reduces every sideband's transfer.
- The held phase sets the fold-node and quad-source impedances of the
  transfers. The quad's output impedance changes over the LO period, which
  the held phase does not see.
- The switch part uses the average gm of a sinusoidal LO at the crossings
  and the drain noise at the crossing bias, not the noise over the whole
  period.
- The estimate is made on the schematic. The extracted core is not held in
  one phase and is not estimated.
