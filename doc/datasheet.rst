cismix datasheet
================

cismix is a double-balanced Gilbert downconversion mixer for the 2.45 GHz
band on SKY130, for the Bluetooth-band receiver of a sensor-node chip. It
converts a 2.452 GHz RF signal with a 2.450 GHz LO to a differential 2 MHz
IF, which it drives DC coupled into the next stage's filter and ADC. A
tail-less common-source pair turns the RF voltage into current, an NMOS quad
commutates that current at the LO rate, and a folded-cascode stage passes the
IF current through PMOS cascodes into res_high_po loads. PMOS current sources
supply the pair's bias at the fold nodes, so the loads carry only a small fold
current and the conversion gain of about (2/π)·gm·RL is not bound by the
IB·RL drop at 1.8 V. A five-transistor OTA holds the output common mode at
0.5·VDD.

After reset, with the LO running and the RF input silent, a StrongARM
comparator reads the IF outputs and a successive-approximation search sets a
6-bit current-steering trim DAC at the fold nodes until the IF offset is
nulled. The search latches its code, raises DONE and stops the comparator
clock. The calibration has no registers and no serial interface. It is
controlled by RST_N and CLK alone, and reports through DONE and TRIM[5:0].

Block diagram
-------------

.. code-block:: text

                             VDD
                +-------------+-------------------------+
                | mixer_core                            |
                |  fold_out  M7, M8 sources, M9, M10    |
                |            cascodes, RL, CM sense     |------+----> IFP, IFN
                |     FP ^                    ^ FN      |      |
   LOP, LON --->|  lo_quad   M3 to M6                   |      |
                |        ^                    ^         |      |
   RFP, RFN --->|  rf_gm     M1, M2, 100 ohm            |      |
                +---------------------------------------+      |
                    ^ FP, FN     ^ VCMFB  |CMS    ^            |
                    |            |        v       |            |
                trim_dac       cmfb_ota <-+     bias <--- IREF |
                    ^ TRIM, HALF                               |
                    |                                          |
   CLK, RST_N --> sar_cal <----------- DEC ---- strongarm <----+
                    |                              ^
                    +----> TRIM[5:0], DONE         +---- CLK, RST_N

mixer_core holds rf_gm, lo_quad and fold_out. It and bias, cmfb_ota,
trim_dac and strongarm are drawn transistor by transistor, and sar_cal is
SystemVerilog, placed and routed on sky130_fd_sc_hd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - RFP, RFN
     - input
     - RF, 100 Ω differential termination, AC coupled
   * - LOP, LON
     - input
     - LO, AC coupled, high impedance
   * - IFP, IFN
     - output
     - IF, DC coupled, common mode 0.5·VDD
   * - IREF
     - input
     - 10 µA reference current sunk by the IP, from the chip bias generator
   * - CLK
     - input
     - 10 MHz calibration clock, 1.8 V CMOS, 40 % to 60 % duty
   * - RST_N
     - input
     - active-low reset, asserted asynchronously
   * - DONE
     - output
     - high once the trim code is latched
   * - TRIM[5:0]
     - output
     - latched trim code

The subcircuit is `cismix` in spice/cismix.spice, with the pins in the order
`RFP RFN LOP LON IFP IFN IREF CLK RST_N DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
TRIM0 VDD VSS`.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 85
     - °C
   * - IREF, sunk
     -
     - 10
     -
     - µA
   * - RF frequency, from a 100 Ω differential source
     -
     - 2.452
     -
     - GHz
   * - LO frequency
     -
     - 2.450
     -
     - GHz
   * - LO power, from a 50 Ω differential source
     -
     - 0
     -
     - dBm
   * - IF frequency
     -
     - 2
     -
     - MHz
   * - CLK frequency
     -
     - 10
     -
     - MHz
   * - CLK high time, of the period
     - 40
     -
     - 60
     - %

The IF outputs are loaded by 2 pF from each output to VSS, and by 2 pF and
50 kΩ between IFP and IFN, in every testbench and in every figure below. The
benches drive RF and LO at the single frequencies of this table, and CLK
through 50 Ω with 1 ns edges. Other RF and LO frequencies, LO powers and IF
loads were not simulated.

Electrical characteristics
--------------------------

Typ is the typical corner (tt, 1.80 V, 27 °C, nominal resistors and
capacitors). Min and Max are the least and greatest figure of a row over the
typical, slow (ss, 1.62 V, -40 °C, resistors and capacitors high) and fast
(ff, 1.98 V, 85 °C, low) corners, each at its own temperature and, where the
row's bench runs them, at -40 °C and 85 °C as well. A row that names samples
takes that statistic over 10 fixed-seed mismatch samples at each corner first.
An empty cell is not recorded by the run.

The view says what was simulated. Extracted means every leaf (mixer_core,
bias, cmfb_ota, trim_dac and strongarm) from the project's own extraction of
its layout, capacitance only, with each device's fingers merged through nf
and the total width. Layout means a check of the drawn GDS. Schematic means every analog cell from its
schematic. Model means the real-number SystemVerilog model in Icarus, with
parameters fitted from block benches of the schematic at the same corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Corners
   * - CI
     - `signoff run` of signoff/cismix.toml, signoff/mixer_core.toml and
       the four leaves' configurations in the CI run of a fresh clone at
       commit fd10124, read from their tables and run logs
     - every corner; gain, core_gain, S11, CMFB, CM step and start-up rows
       also at -40 °C and 85 °C; calibration rows 10 samples at each corner;
       model, noise and dac_step at each corner's own temperature; the
       logic, flow and current-density benches once
   * - gain curve
     - `signoff sim runs/gain_curve.toml gain_curve --corner typical`
       (`make plots`)
     - typical
   * - gain spread
     - `signoff sim signoff/cismix.toml gain --samples 10 --corner
       typical,slow,fast` at commit fd10124, the CI's ten draws
     - every corner at its own temperature, 10 samples
   * - LO start
     - `make lo-start` (runs/lo_start.toml), extracted core with the other
       leaves from their schematics, before they were drawn
     - every corner, and 8 samples at slow
   * - comparator
     - `make comparator-offset COMPARATOR_JOBS=6` at commit 23bfbd8, every
       leaf from its merged extraction
     - every corner, 10 samples

Rows with an empty Typ cell run only at -40 °C and 85 °C.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 7 14 11 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
     - Run
   * - conversion gain, RF at -30 dBm
     - 17.52
     - 19.27
     - 20.80
     - dB
     - ≥ 16 at typical, ≥ 12
     - extracted
     - CI
   * - conversion gain, RF at -30 dBm, sigma over 10 mismatch samples
     - 0.11
     - 0.11
     - 0.18
     - dB
     -
     - extracted
     - gain spread
   * - conversion gain, RF at -30 dBm
     - 17.30
     - 19.22
     - 20.88
     - dB
     -
     - model
     - CI
   * - model gain against the transistors, magnitude
     - 0.019
     - 0.019
     - 0.196
     - dB
     - ≤ 1
     - model, schematic
     - CI
   * - input 1 dB compression point
     - -11.77
     - -9.53
     - -6.62
     - dBm
     - ≥ -15, stretch
     - model
     - CI
   * - input 1 dB compression point, from five RF powers
     -
     - -9.9
     -
     - dBm
     -
     - schematic
     - gain curve
   * - IF output pole
     -
     - 6.6
     -
     - MHz
     -
     - model
     - gain curve
   * - supply power
     -
     - 3.65
     -
     - mW
     - ≤ 10 at typical
     - extracted
     - CI
   * - supply power, each corner at 85 °C
     - 3.22
     - 3.73
     - 4.32
     - mW
     -
     - extracted
     - CI
   * - S11 at 2.45 GHz against 100 Ω
     - -30.6
     -
     - -20.5
     - dB
     - ≤ -10
     - extracted
     - CI
   * - LO at the RF pins into 100 Ω, worst of 10 samples, LO alone
     - -95.9
     - -95.0
     - -94.4
     - dBm
     - ≤ -85
     - extracted
     - CI
   * - noise figure, double sideband, estimate
     - 16.66
     - 18.39
     - 19.77
     - dB
     - ≤ 21
     - schematic
     - CI
   * - noise figure, single sideband, estimate
     - 19.67
     - 21.40
     - 22.78
     - dB
     -
     - schematic
     - CI
   * - output common mode against 0.5·VDD, 2 µs after a supply ramp
     - 0.01
     -
     - 0.63
     - mV
     - ≤ 20
     - extracted
     - CI
   * - common-mode loop phase margin, LO at rest
     - 54.8
     -
     - 63.0
     - °
     - ≥ 45
     - extracted
     - CI
   * - common-mode loop unity-gain frequency, LO at rest
     - 2.57
     -
     - 4.01
     - MHz
     -
     - extracted
     - CI
   * - common-mode step undershoot, LO running
     - 3.1
     -
     - 15.0
     - %
     - ≤ 20
     - extracted
     - CI
   * - IF common mode against VCMREF at the release of RST_N, 10 samples
     - -4.9
     -
     - 8.4
     - mV
     - ±20
     - extracted
     - CI
   * - IF common mode against VCMREF after DONE, 10 samples
     - -5.0
     -
     - 1.7
     - mV
     - ±20
     - extracted
     - CI
   * - IF common-mode error with four sigma of common-mode current injected
     - 2.9
     -
     - 10.4
     - mV
     - ≤ 15
     - extracted
     - CI
   * - time from the LO start until the IF common mode stays within 20 mV
     - 128
     - 129
     - 156
     - ns
     -
     - extracted
     - LO start
   * - offset after trim, worst of 10 samples
     - 2.4
     - 2.4
     - 3.2
     - mV
     - ≤ 15
     - extracted
     - CI
   * - offset before trim, sigma of 10 samples
     - 17.0
     - 19.1
     - 20.6
     - mV
     - ≤ 40, stretch
     - extracted
     - CI
   * - calibration cycles, worst of 10 samples
     - 15
     - 15
     - 15
     - cycles
     - ≤ 16
     - extracted
     - CI
   * - final trim code over 10 samples
     - 22
     -
     - 40
     -
     -
     - extracted
     - CI
   * - largest settled input decided wrongly, worst of 10 samples
     - 1.13
     - 1.20
     - 1.29
     - mV
     - ≤ 3.8
     - extracted
     - CI
   * - IF common-mode kick at a gated CLK edge, worst of 10 samples
     - 15.8
     - 20.0
     - 22.0
     - mV
     - ≤ 30
     - extracted
     - CI
   * - IF differential kick after a decision, worst of 10 samples
     - 2.40
     - 2.51
     - 3.19
     - mV
     - ≤ 4
     - extracted
     - CI
   * - trim step of one LSB at the IF outputs
     - 3.20
     - 3.64
     - 3.81
     - mV
     -
     - extracted
     - CI
   * - half-LSB step over the LSB step
     - 0.4975
     - 0.4986
     - 0.4990
     -
     - 0.4 to 0.6
     - extracted
     - CI
   * - residual of a 16-unit trim step after 140 ns
     - 0.09
     - 0.20
     - 0.33
     - mV
     - ≤ 1.8
     - extracted
     - CI
   * - comparator input offset, sigma of 10 samples
     - 0.91
     - 0.92
     - 0.93
     - mV
     - ≤ 2
     - extracted
     - comparator
   * - fold nodes below VDD over the gain window
     - 0.35
     - 0.40
     - 0.46
     - V
     - ≥ 0.3
     - extracted
     - CI
   * - OTA tail range, fall of both inputs for a 5 % drop of its current
     - 131
     -
     - 344
     mV
     - ≥ 65
     - extracted
     - CI
   * - OTA output from the nearer rail, LO at rest
     - 0.55
     -
     - 0.79
     - V
     - ≥ 0.2
     - extracted
     - CI
   * - OTA output from the nearer rail, LO running
     - 0.65
     -
     - 0.84
     - V
     - ≥ 0.2
     - extracted
     - CI
   * - setup slack of sar_cal, 5 % derate
     - 7.260
     -
     - 9.212
     - ns
     - ≥ 0
     - routed
     - CI
   * - hold slack of sar_cal, 5 % derate
     - 0.210
     -
     - 0.708
     - ns
     - ≥ 0
     - routed
     - CI
   * - routing violations of sar_cal
     -
     - 0
     -
     -
     - 0
     - routed
     - CI
   * - failures of the logic bench
     -
     - 0
     -
     -
     - 0
     - model
     - CI
   * - committed slow parameters against the fit at slow
     -
     -
     - 0
     - %
     - ≤ 2
     - model, schematic
     - CI
   * - outputs unknown after reset
     -
     - 0
     -
     -
     - 0
     - RTL
     - CI
   * - current over capacity of a DC cut cluster or strap
     -
     - 0.667
     -
     -
     - ≤ 1
     - layout
     - CI

The gain at typical is 19.3 dB at 27 °C, 20.2 dB at -40 °C and 18.7 dB at
85 °C, and its sigma over 10 mismatch samples is 0.11 dB at typical, 0.18 dB
at slow and 0.13 dB at fast. The least gain is at the fast corner and 85 °C and the greatest at the
slow corner and -40 °C. The limit of 16 dB holds at the typical corner and
27 °C, and that of 12 dB at every corner and both temperature ends.

The model gain, its difference from the transistors and the model's
compression point come from the model bench, whose own transistor gain case
runs on the schematic core with estimated wire loads and the other leaves
extracted. That transistor gain is 19.24 dB at typical, 20.76 dB at slow and
17.50 dB at fast. The transistor
compression point is interpolated linearly between the points at -10 dBm and
-5 dBm of the gain curve, so it is coarse. The IF output pole is the model's
fitted time constant from fold_out with the full IF load and the comparator,
24.3 ns at typical, 26.9 ns at slow and 21.2 ns at fast. The comparator's
charge-return devices M46 and M47 add about 0.3 pF of gate capacitance to
each IF output, which is part of that load.

The noise figure is an estimate in parts from .noise runs of the schematic
core with its wire estimates and the other leaves extracted, with the quad
held in one LO phase, because ngspice has no periodic noise analysis
(doc/noise.rst). At typical the IF noise of 69.6 nV/√Hz splits into
47.3 nV/√Hz after the quad, 46.2 nV/√Hz from rf_gm, 20.2 nV/√Hz from the
switches and 8.5 nV/√Hz from the source. The
fold sources M7 and M8 and the pair M1 and M2 give about 40 % of the noise
power each. A seeded trrandom transient of one commutated path read 0.61 dB
over the estimate (`make noise-check`, typical, run once).

The LO at the RF pins is the LO tone across RFP and RFN, as power into
100 Ω, from a DFT over 490 LO periods with the LO alone (benches/lo_leak.sp),
worst of 10 mismatch samples at each corner. The leak is set by the mismatch
of the quad and the pair: the mismatch-free core reads -139 to -142 dBm in the
gain window, near the transient's numerical floor. Before the LO couplers
were shielded from the DC blocks the drawn core gave -65.6 dBm at typical.

The OTA output is read over the gain window with the LO at 0 dBm and at the
end of a supply ramp with the LO at rest. The LO lowers it, by about 0.1 V
at slow and -40 °C, where it reads 0.74 V above VSS against 0.84 V at rest.
The common-mode rows of doc/common_mode.rst keep the OTA output and the CMFB
part inside their range in every calibration sample and with four sigma of
common-mode current injected at every corner. The common-mode step
undershoot is read after a 10 µA step into each output with the LO running.
In a two-pole loop it equals the closed loop's overshoot, which is 23 % at a
45° phase margin.

The comparator's kicks are read in every calibration sample. The
common-mode kick is the largest IF common-mode step within 10 ns of a gated
CLK edge, and the differential kick the largest IFP - IFN step within 10 ns
of a decision that the search takes, with the DAC's settling removed
(doc/comparator_offset.rst).

The trim step is the IF output step of bit 0 in the dac_step bench, with the
LO running and RF silent, so the trim range of 63 steps is about ±115 mV at
typical, ±120 mV at slow and ±101 mV at fast. The model bench fits 3.61 mV,
3.93 mV and 3.05 mV from its fold bench, which holds the quad in one LO
phase. The slack of sar_cal comes from the
routed layout with parasitics extracted by OpenRCX, at the ss -40 °C 1.60 V
and ff -40 °C 1.95 V Liberty corners. The logic bench ran 3861 searches
with a worst in-range residual of 2.074 mV against its bound of 2.163 mV, and
the reset test found no unknown output or register in its six cases.

Calibration
-----------

RST_N must stay low until the supply, IREF and the LO are up and the IF
outputs have settled, and the RF input must be silent from the release of
RST_N until DONE rises. RST_N must be released at least 200 ns after the LO
reaches its level. With the LO started from rest to 0 dBm at time zero, the
IF common mode stays within 20 mV of VCMREF from 128 ns at fast, 129 ns at
typical and 147 ns at slow, and from 156 ns at worst over 8 slow mismatch
draws (`make lo-start`, extracted core with the other leaves from their
schematics, doc/common_mode.rst). The cal bench
applies the supply at its full value and starts the LO at time zero and
releases RST_N at 255 ns, and the start-up bench finds the output common mode
settled 2 µs after a 1 µs supply ramp. While RST_N is low
the trim code is 100000, DONE is low, the comparator clock is off and its SR
latch is cleared. The release of RST_N is asynchronous to CLK and passes a
two-stage synchroniser. The benches release it 5 ns before a falling CLK edge,
and a release on a CLK edge has not been simulated. The search then runs from
CLK alone and takes 15 CLK cycles.

.. list-table::
   :header-rows: 1

   * - Step
     - CLK edges after RST_N rises
     - Time in the plotted run (ns)
   * - RST_N released
     -
     - 255
   * - reset synchroniser
     - rising edges 1 and 2
     - 300, 400
   * - half-LSB source on
     - falling edge after rising edge 2
     - 460
   * - comparator clock enabled
     - falling edge after rising edge 3
     - 560
   * - code 100000 compared, bit 5 decided, bit 4 set
     - rising edge 4, falling edge after it
     - 600, 660
   * - bit 4 settles, then is compared and decided
     - rising edges 5 and 6 (decisions dropped) and 7
     - 960
   * - bit 3 settles, then is compared and decided
     - rising edges 8 (dropped) and 9
     - 1160
   * - bit 2 settles, then is compared and decided
     - rising edges 10 (dropped) and 11
     - 1360
   * - bit 1 settles, then is compared and decided
     - rising edges 12 (dropped) and 13
     - 1560
   * - bit 0 settles and is decided, code latched, DONE high, half-LSB
       source and comparator clock off
     - rising edges 14 (dropped) and 15, falling edge after 15
     - 1761

The comparator evaluates on each gated rising edge of CLK, and the search
takes its decision on the following falling edge and sets the next trial bit.
Every trial after the first gets one more cycle to settle and the trial of
bit 4 two, because the IF pole of about 24 ns leaves a trim step short after
one 40 ns low phase at 60 % duty. During the
search the half-LSB source is steered to FN, so the residual after it is
switched off lies within ±½ LSB. DONE rises 14.4 to 15.6 CLK periods after
the release, depending on the phase of the release and the duty cycle.

Interface
---------

The calibration has no registers. The logic is sar_cal, which is placed and
routed on sky130_fd_sc_hd and timed with 10 fF on each output.

.. list-table::
   :header-rows: 1

   * - Signal
     - Function
   * - RST_N
     - Held low, it keeps the code at 100000, DONE low and the comparator
       stopped. Its rising edge starts a search.
   * - CLK
     - Runs the search, and is needed only from the release of RST_N until
       DONE.
   * - DONE
     - Rises on the falling CLK edge that latches the code, and stays high
       until RST_N is asserted.
   * - TRIM[5:0]
     - The trial code during the search, and the latched code after DONE.

A new search starts from 100000 each time RST_N is asserted and released, and
the IF offset is untrimmed while RST_N is low. After DONE the code holds on
further CLK edges, as the edges after DONE in the cal bench show. The RTL
holds the code without CLK as well, but a transistor-level run with CLK
stopped after DONE has not been made. In simulation the search runs in
ngspice through d_cosim with Verilator, CLK and RST_N are read at VDD/2, and
DONE and TRIM are driven to VSS and VDD with 200 ps edges.

.. figure:: calibration.png

   Differential IF offset, averaged over every five LO periods, and the trim
   code against time for mismatch sample 2 of the cal bench at the typical
   corner, every leaf extracted (`signoff sim signoff/cismix.toml cal
   --corner typical --samples 2`, plotted by doc/plots/calibration.tcl). The
   offset is 13.9 mV before trim and 2.39 mV after it, at code 29 after 15
   cycles.

The offset starts at about 74 mV when the LO starts at time zero and settles
to 13.9 mV within about 200 ns, while the IF common mode dips from 0.89 V to
0.73 V and returns (the LO-start step of doc/common_mode.rst). With the LO at
rest all four switches conduct, and their threshold mismatch splits the
pair's current between the fold nodes, so the offset at rest is not the
offset in operation. Sample 1 of the
same run ends at code 26 with 19.7 mV before trim and 0.94 mV after it.
`signoff sim` takes two samples or more, and the second is plotted.

Typical curves
--------------

.. figure:: gain_curve.png

   Conversion gain against the RF power available from the 100 Ω source at
   the typical corner (`signoff sim runs/gain_curve.toml gain_curve --corner
   typical`, plotted by doc/plots/gain_curve.tcl). The line is the model in
   Icarus every 0.5 dB, fitted at the typical corner. The points are the
   model bench's transistor gain case on the schematic core at -30, -20,
   -15, -10 and -5 dBm.

The transistors give 19.26 dB at -30 dBm, 19.21 dB at -20 dBm, 19.07 dB at
-15 dBm, 18.34 dB at -10 dBm and 15.51 dB at -5 dBm, and the model 19.25,
19.24, 19.22, 18.56 and 14.48 dB. The model's gain stays nearly flat until its
clip at the fold current and the cascode headroom, so it compresses later and
more sharply than the transistors. Its input 1 dB compression point is
-9.52 dBm against -9.85 dBm for the transistors.

.. figure:: if_spectrum.png

   Spectrum of IFP - IFN in the gain case at the typical corner, every leaf
   extracted, RF at -30 dBm, over the 500 ns window of benches/gain.sp in 2 MHz
   bins (`signoff sim signoff/cismix.toml gain --corner typical --at
   temp=27`, plotted by doc/plots/if_spectrum.tcl). The upper plot is the IF
   band from DC and the lower one reaches 20 GHz on a log scale.

The window holds a whole number of periods of the IF, the RF and the LO, so
every tone falls on a bin and no taper is applied. The waveform is resampled
linearly onto 65536 points. The IF tone is -20.8 dBV rms (19.27 dB of gain).
Its third harmonic is -108.8 dBV, 88.0 dB below it, and the DC bin reads
-54.7 dBV (1.84 mV), the systematic offset at code 100000 with the logic held
in reset and no mismatch. At the LO rate the outputs carry -93.7 dBV of LO and
-122.7 dBV of RF, and at twice the LO rate -94.7 dBV at LO + RF and
-118.8 dBV at 2·LO.
Levels below -200 dBV are not drawn.

Layout
------

.. figure:: mixer_core.png

   The drawn core, plotted from build/layout/mixer_core.gds by layout/plot.py
   (`make plot`).

mixer_core is 113 µm by 121 µm. The RF pins, the termination and the VSS
rail sit at the bottom edge, the pair and its mirror reference in one
common-centroid row between the DC blocks, a row of
VSS-tied shields between the DC blocks and the LO couplers, the quad between
its couplers in the common-centroid order M3 M5 M6 M4 M4 M6 M5 M3, then the
sense and load resistors, and the PMOS rows at the top under the VDD rail.
Every via array and strap on a DC path is sized from a current table at the
fast corner and 85 °C that an operating point of the extracted core checks,
and the project's own current-density check reads 0.667 of the kit's average
DC limit at worst. The termination is three
parallel strips whose body is 80 % of the 100 Ω. Every port is labelled on
metal in the top cell. In the CI run of `signoff run signoff/mixer_core.toml`
the core had no error in KLayout's DRC deck or in Magic's full rules, and
both the sign-off's extraction and the project's merged one matched the
schematic in netgen. doc/layout.rst describes the drawn core.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (µm)
     - Arrangement
   * - bias
     - 160 × 81
     - nmos mirrors on IREF in one row of two-finger units that reads the
       same from both ends, pmos mirrors interdigitated, the VBP diode beside
       the M7 fingers that it copies, resistors between dummies
   * - trim_dac
     - 69.9 × 67.9
     - 64 units, the reference diode and the half-LSB unit in one 7 × 11
       common-centroid array in a ring of dummies, every bit centred on the
       half-LSB unit, switches and drivers below, FP and FN on two parallel
       tracks
   * - cmfb_ota
     - 97.5 × 74.7
     - tail and IOTA diode, input pair as ABBA and mirror as ABBA in one
       column, each row with dummies, the 8.8 pF MIM as 3 × 3 units beside
       the output
   * - strongarm
     - 51.6 × 69.0
     - input pair as a 2 × 2 common-centroid quad with dummies, latch,
       precharge and output inverters mirrored about the axis with the
       internal clock on it, logic in one row pair above

.. figure:: trim_dac.png

   trim_dac, plotted from build/layout/trim_dac.gds by layout/plot.py
   (`make plot`). doc/bias.png, doc/cmfb_ota.png and doc/strongarm.png are
   the plots of the other leaves.

Each of the four leaves is signed off on its own, with DRC in KLayout's deck
and Magic's full rules, LVS in netgen and rows of the project's own from a
short bench of the leaf among its neighbours (doc/leaves.rst). In the CI
run at commit fd10124 every one of the four configurations ended in SIGNOFF
PASS.

Not characterised
-----------------

IIP2 and IIP3 were not simulated. The noise figure is an estimate, not a
periodic noise analysis, and was made on the schematic of the core's three
parts with their wire estimates, with the other leaves extracted. The gain
has been simulated at the one RF, LO and IF frequency of the operating
conditions only. The gain curve against RF power was run at the typical
corner alone. sar_cal has no GDS, DRC,
LVS or gate-level simulation of the flow's netlist.

Plots
-----

`make plots` runs the cal bench, the gain bench and the gain curve at the
typical corner, two at a time, and writes calibration.png, if_spectrum.png
and gain_curve.png into doc/ from the run folders under build/signoff/. The
three plots and the figures read from them above come from the present
design, with the repaired common-mode loop and the core from the project's
merged extraction. The plots need gnuplot with its pngcairo terminal
(Debian's gnuplot-nox).
