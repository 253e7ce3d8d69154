Real-number model
=================

model/cismix_model.sv is a real-number SystemVerilog model of cismix for
Icarus. It is used where a transistor run would be too long (the compression
sweep) and around the search logic in the logic bench. Its parameters are
fitted at each corner from block benches of the schematic, and its conversion
gain is compared with a transistor gain case on the same leaves.

Equations
---------

The model steps every STEP_PS (10.2 ps in the gain case, 40 steps of an LO
period). With v_RF the differential voltage at the RF pins and v_LO the
differential LO, the pair and quad give the differential current drawn from
the fold nodes

   i_pair = GM·v_RF - G3·v_RF³

   i_quad = ETA·sgn(v_LO)·i_pair

The fold nodes take the LO-rate part of i_quad, so the cascodes carry its mean
over one LO period, clipped at ±2·FOLD, where one side's fold current runs
out. The trim DAC and the half-LSB source act at the fold nodes as an offset

   v_os = OFFSET + LSB·(code - 32) + HALF_STEP·HALF + mismatch

and the output follows RL·i_cascode + v_os through one pole of time constant
TAU, clipped at ±SWING. The comparator is a sign with an offset: on each
rising CLK edge with CMP_EN high, DEC is set when IFP - IFN exceeds
CMP_OFFSET + cmp_mismatch, and RST_N clears it. The inputs mismatch and
cmp_mismatch carry one sample's untrimmed IF offset and comparator offset,
which the fit, made without mismatch, does not contain.

The ideal gain of the architecture, (2/π)·gm·RL, is the small-signal form of
these equations with ETA = 1.

Fitting
-------

The bench model of signoff/cismix.toml runs `tclsh model/model.tcl` at each
corner. It lists bias, cmfb_ota, trim_dac and strongarm in its cell key, so
signoff supplies their merged extractions and the corner's models in
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and it includes the schematic netlists of rf_gm,
lo_quad and fold_out by path, with the wire estimates of the core (10 fF on
each pair drain, pair gate, quad gate and fold node) placed in each deck. The
model is fitted and compared on this one view. The extracted gain stays with
the gain and core_gain rows.

.. list-table::
   :header-rows: 1

   * - Deck (model/benches)
     - Analysis
     - Parameters
   * - fold.sp
     - bias, fold_out, cmfb_ota, trim_dac and strongarm with the full IF
       load. The pair and quad set the operating point, with the quad
       held in one LO phase at the peak gate swing. Operating points at
       codes 0, 32 and 63 and with HALF on, AC of a differential current
       drawn from FP and FN at 10 kHz and 2 MHz, and a DC sweep of that
       current to 800 µA.
     - RL and TAU from the magnitude at 10 kHz and the phase lag between
       the two frequencies. OFFSET and LSB from a line through the three
       codes, HALF_STEP against code 32. FOLD is M9's current at zero
       input, SWING the output where the sweep's slope has halved.
   * - quad.sp
     - bias, rf_gm and lo_quad with the quad drains held at the fold-node
       voltage of fold.sp, RF at -30 dBm from 2 × 50 Ω, LO at 0 dBm from
       2 × 25 Ω, 550 ns transient.
     - conversion transconductance (IF current over RF pin voltage), so
       that the quad source node is part of ETA.
   * - pair.sp
     - bias and rf_gm with the drains held at the mean quad source
       voltage of quad.sp, RF at -30, -20 and -15 dBm.
     - GM and G3 from a line of fundamental current over amplitude
       against amplitude squared. ETA is the conversion
       transconductance over (2/π)·GM.
   * - comparator.sp
     - strongarm alone, inputs through 5 kΩ with the IF load and LO
       ripple, gated 10 MHz clock at 60 %, differential ramp of ±2.4 mV
       up and down in 0.4 mV steps. When DEC stays high or low over the
       whole ramp, the ramp is moved by 3.6 mV towards the offset and the
       deck is run again, at most 8 times.
     - CMP_OFFSET, the mean of the rising and falling thresholds.
   * - gain.sp
     - the gain case of benches/gain.sp with the schematic core and the
       same wire estimates.
     - none, it is the transistor figure that the model is compared
       with.

model/fit.tcl holds the fitting procedures, which tests/model.test checks on
known transfers, with garbled and missing inputs that must fail. The fitted
parameters are written to model_parameters.svh in the run folder, and the
model's gain case (model/gain_case.sv) is compiled with them. The model gain
is the 2 MHz IF amplitude over the RF pin amplitude, read by the same DFT as
the transistor benches over 500 ns to 1 µs.

The bench prints gain_db (the model), transistor_gain_db, gain_error_db (the
magnitude of their difference, held to 1 dB by the specification's row
model_gain), ip1db_dbm (the available power of a matched 100 Ω source at which
the model's gain has fallen 1 dB below its gain at -30 dBm, the stretch row
ip1db) and the fitted parameters. Any failed simulation, unreadable output or
missing figure stops the command with a non-zero exit.

Fitted figures
--------------

These figures come from `signoff sim signoff/cismix.toml model --corner
CORNER` on the schematic core (model and schematic, each corner at its own
temperature).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - model gain (dB)
     - 19.79
     - 21.21
     - 17.94
   * - transistor gain (dB)
     - 19.61
     - 21.01
     - 18.13
   * - gain error (dB)
     - 0.18
     - 0.20
     - 0.19
   * - input 1 dB compression, model (dBm)
     - -8.8
     - -11.2
     - -6.5
   * - GM (mS)
     - 4.67
     - 4.96
     - 4.60
   * - ETA
     - 0.925
     - 0.936
     - 0.913
   * - RL (kΩ)
     - 3.71
     - 4.10
     - 3.06
   * - TAU (ns)
     - 23.8
     - 26.0
     - 20.8
   * - FOLD (µA)
     - 182
     - 145
     - 226
   * - SWING (V)
     - 1.32
     - 1.19
     - 1.45
   * - LSB (mV)
     - 3.87
     - 4.07
     - 3.31
   * - HALF_STEP (mV)
     - -1.94
     - -2.04
     - -1.66
   * - CMP_OFFSET (mV)
     - 0.001
     - 0.001
     - 0.001

The model's gain lies about 0.2 dB above the transistors at typical and slow
and 0.2 dB below at fast. The model holds the fold node at a fixed voltage
for the quad, while in the whole circuit the fold node moves with the IF
current and the quad's output conductance takes a small part of it.

model/parameters/slow.svh holds the slow corner's parameters for the logic
bench. `make model-parameters` writes it from the model bench at slow.

Compression
-----------

`make compression` runs runs/compression.toml, whose command
model/compression.tcl fits the model at the slow corner and runs the model
and the transistor gain case at -30, -15 and -10 dBm. In the run of
`signoff sim runs/compression.toml compression --corner slow` (model, and
transistors on the schematic core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - gain at -30 dBm (dB)
     - 21.21
     - 21.01
   * - gain at -15 dBm (dB)
     - 21.17
     - 20.76
   * - gain at -10 dBm (dB)
     - 19.31
     - 19.05
   * - drop at -15 dBm (dB)
     - 0.04
     - 0.26
   * - drop at -10 dBm (dB)
     - 1.90
     - 1.96

At -15 dBm the peak IF current of one side is about 117 µA against a fold
current of 145 µA, so the model's hard clip is not reached, while the
transistors already compress softly as the cascode current and its
transconductance fall. The model's drop is 0.22 dB smaller there. At -10 dBm
both are past the clip and the drops agree within 0.07 dB, so the model's
compression point at slow (-11.2 dBm) lies close to that of the transistors,
which falls between -15 and -10 dBm. The gain at each power agrees within the
1 dB of the row model_gain (0.42 dB at -15 dBm).
