Comparator offset and kickback
==============================

strongarm decides the sign of IFP - IFN on every gated rising edge of CLK
during the search. Its input pair is nfet_01v8_lvt of 18/2 µm in two fingers
(36 µm² a device), and the circuit is symmetric, so its input offset comes
from device mismatch. The offset budget after trim allows the comparator
6 mV at three sigma, which is a sigma of 2 mV.

The comparator's inputs are the IF outputs themselves, so whatever charge the
input pair takes from its gates is taken from the 2 pF loads of the IF
outputs. Two copies of the input devices (M46 and M47, gates on IFP and IFN)
have their source and drain on CLKD, which rises with the internal clock.
Each copy carries a channel while the comparator is in reset and loses it
when the comparator evaluates, so it gives back to the IF output about the
charge that the input device takes, and takes it again at reset. The copies
are the same device type and size as the input pair, so the charge of both
follows VCM - Vth at every corner. The inverter M48 and M49 that drives CLKD
is sized so that the copies give the charge back at about the rate at which
the pair takes it.

Kickback
--------

In reset the tail switch is off and the input devices pull TAIL up towards
VCM - Vth (0.51 V at typical 40 ns after reset), where they carry almost no
channel. When the gated clock rises, TAIL falls to VSS within 0.3 ns, DP and
DN follow within 1 ns, and each input device ends in triode with its full
channel of about Cox·W·L·(VCM - Vth). Without M46 and M47 that charge, about 0.1 pC a device,
comes from the IF outputs: their common mode fell by 49 mV at each evaluation
and rose by 44 mV at each reset, and then recovered through the load
resistors and the common-mode loop. The latch resolved about 1.5 ns after
the edge, as the common mode reached its lowest.

The differential kick is about 2 mV and appears 2 ns to 3 ns after the rising
edge, when the latch regenerates and DP and DN move apart under the input
devices, which are then in triode. It follows the decision that has already
been made, and has decayed before the next decision that the search takes,
200 ns later. M46 and M47 leave it within 0.5 mV of its value before.

Apart from CLKD, the clock reaches the IF outputs only through the input
devices, since CLKI drives the tail switch and the precharge devices alone.
QP and QN carry the same devices in the schematic (a drain and a gate of
each latch pair, one precharge device and one inverter each), so the latch
loads are equal. The SR latch behind the
inverters M38 to M41 is not symmetric, but it is not connected to QP or QN.
These two points were read from the schematic and were not simulated on
their own.

The cal bench prints three kick figures in every sample:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - kick_cm_mv
     - largest excursion of the IF common mode within 10 ns after any gated
       rising or falling CLK edge, from its mean over the 4 ns that end
       1 ns before the edge
   * - kick_diff_mv
     - largest excursion of IFP - IFN within 10 ns after the rising edge of
       each decision that the search takes, from a line through its means
       over the 4 ns spans that end 6 ns and 1 ns before the edge, which
       removes the DAC settling
   * - decision_cm_v
     - lowest IF common mode within 5 ns after any gated rising CLK edge,
       where the latch resolves

A decision is taken when the trim code or DONE changes at the falling edge
that follows it. The search drops the decisions of its settling cycles, in
which the input is still moving by up to 0.65 mV/ns.

Testbench
---------

benches/comparator_offset.sp drives strongarm alone, as cismix drives it:

- each input is fed through 5 kΩ (the load resistor of fold_out) with 2 pF
  to VSS, and 2 pF with 50 kΩ between the inputs (the next stage);
- the LO ripple found at the IF pins of the cal bench at typical is injected
  as currents, 0.47 mV common mode at 4.9 GHz and 0.05 mV differential at
  2.45 GHz;
- CLK is 10 MHz, 60 % high, with 1 ns edges through 50 Ω, and EN rises with
  the 200 ps edge of the logic's driver while CLK is low;
- the differential input ramps from -8.3 mV to +8.3 mV and back, by 0.4 mV a
  clock cycle.

The input is read as the mean of v(inp) - v(inn) over the 4 ns before each
rising CLK edge. rising_mv lies midway between the last input decided low and
the first decided high on the way up, and falling_mv the same on the way
down. offset_mv is their mean, and hysteresis_mv their difference, which is
within the 0.4 mV step unless the comparator has memory. An offset outside
the ramp leaves a measure unmeasured, and the run fails.

The other leaves of cismix are placed ahead of strongarm in the order of
cismix, with every pin at VSS. They carry no current, but they draw their
mismatch first, so that sample N of this bench is meant to have the
comparator devices of sample N of the cal bench on the schematic
(`--schematic`) at the same corner. That was not checked device by device.
The sign-off cal runs simulate the extracted core, whose 242 transistors draw
their mismatch first, so their samples have other comparator devices.

`make comparator-offset` runs `signoff run runs/comparator.toml -j 2`, which
simulates 10 fixed-seed mismatch samples at the typical, slow and fast
corners of signoff/cismix.limits.toml with every leaf from its merged
extraction, as the cal bench does. Each sample takes about 6 CPU minutes. The configuration holds the sigma to at most 2 mV and
the mean to within ±1 mV.

Results
-------

The table gives two runs on the schematic and one on the drawn comparator.
The first, before M46 to M49 were added, took the typical and slow samples
from `make comparator-offset` and the fast samples from `signoff sim
runs/comparator.toml comparator_offset --corner fast`. The second is `make
comparator-offset COMPARATOR_JOBS=8` with M46 to M49 in place. The third is
`make comparator-offset COMPARATOR_JOBS=6` at commit 23bfbd8, with every leaf
from its merged extraction and the input couplings of strongarm balanced
(doc/leaves.rst). The four added devices draw
mismatch too, so the same seed gives the other devices other draws, and the
two runs are different sets of samples. The sigma is that of the 10 samples
(n - 1).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - before M46 to M49
     - typical
     - -0.44
     - 0.98
     - -2.18
     - 1.19
   * - before M46 to M49
     - slow
     - -0.44
     - 0.95
     - -2.38
     - 0.99
   * - before M46 to M49
     - fast
     - 0.02
     - 1.92
     - -4.78
     - 2.59
   * - with M46 to M49
     - typical
     - -0.12
     - 1.21
     - -1.56
     - 2.17
   * - with M46 to M49
     - slow
     - -0.10
     - 1.08
     - -1.56
     - 1.77
   * - with M46 to M49
     - fast
     - -0.04
     - 1.29
     - -1.57
     - 2.56
   * - extracted
     - typical
     - 0.50
     - 0.92
     - -0.78
     - 2.15
   * - extracted
     - slow
     - 0.32
     - 0.93
     - -1.18
     - 2.15
   * - extracted
     - fast
     - 0.74
     - 0.91
     - -0.58
     - 2.15

The sigma keeps the 2 mV of the budget at every corner in all three runs,
and the mean stays within ±1 mV. On the extracted comparator the mean leans
positive. The mismatch-free drawn block reads a threshold of 0.12 mV at
typical and slow and 0.37 mV at fast in its own decision bench, in steps of
0.25 mV (doc/leaves.rst), and the mean of 10 samples has a spread of about
0.3 mV. The spread between the two runs (0.98 mV against
1.21 mV at typical, 1.92 mV against 1.29 mV at fast) is what 10 samples of
other draws give, and says nothing of the change itself. The ramp moves by 0.4 mV a clock
cycle, so each offset is read to about ±0.2 mV, and the hysteresis of every
sample of the three runs lies between -0.22 mV and +0.19 mV, within one step,
so the comparator shows no memory.

Kickback in the calibration
---------------------------

The table gives the range of each kick figure over the samples of each run,
before M46 to M49 were added and after. The typical runs on the schematic are
`signoff sim signoff/cismix.toml cal --corner typical --schematic --samples
16 --seed 2` (samples 20001 to 20016). The slow and fast runs on the
schematic are `signoff sim signoff/cismix.toml cal --corner CORNER
--schematic --samples N` with the fixed seeds of the sign-off, 2 samples
before and 4 after. The extracted run is `signoff sim signoff/cismix.toml cal
--corner typical`, whose 10 samples simulate the extracted core with the
other leaves as schematics. Before the change it was not run.

.. list-table::
   :header-rows: 1

   * - Run
     - kick_cm_mv
     - kick_diff_mv
     - decision_cm_v
   * - typical, schematic, before
     - 48.1 to 50.0
     - 1.90 to 2.04
     - 0.840 to 0.848
   * - typical, schematic, after
     - 17.2 to 17.8
     - 2.02 to 2.52
     - 0.871 to 0.880
   * - typical, extracted core, after
     - 16.5 to 17.7
     - 2.01 to 2.63
     - 0.866 to 0.881
   * - slow, schematic, before
     - 35.6 to 36.4
     - 1.11 to 1.28
     - 0.768 to 0.773
   * - slow, schematic, after
     - 13.0 to 13.5
     - 1.31 to 1.64
     - 0.788 to 0.795
   * - fast, schematic, before
     - 60.1 to 60.3
     - 2.94 to 2.98
     - 0.923 to 0.927
   * - fast, schematic, after
     - 21.5 to 22.0
     - 2.95 to 3.07
     - 0.957 to 0.965

The common-mode kick falls to about a third at every corner. What is left
is the difference in timing between the pair, which takes its charge in two
steps (TAIL falling, then DP and DN), and the copies, which give theirs back
in one, so it is a short peak within about 1 ns of each edge. The
differential kick grows by up to 0.5 mV at typical, 0.4 mV at slow and
0.1 mV at fast.
signoff/cismix.toml holds kick_cm_mv to at most 30 mV and kick_diff_mv to at
most 4 mV in every calibration sample at every corner. In the CI run at
commit ee94c92 (merged extraction of the core, 10 samples a corner) the
common-mode kick was 16.6 mV to 17.6 mV at typical, 12.3 mV to 18.7 mV at
slow and 20.8 mV to 21.6 mV at fast, and the differential kick 2.05 mV to
2.34 mV, 1.40 mV to 2.33 mV and 2.96 mV to 3.13 mV. The largest settled input
decided wrongly was 1.62 mV, 1.53 mV and 2.27 mV, within twice the
comparator's own sigma at each corner in the run with M46 to M49 (2.42 mV,
2.16 mV and 2.58 mV). The row decision_error holds it to 3.8 mV, twice the
sigma at fast in the run before.

Comparison with the calibration
-------------------------------

In the first circuit, fast sample 4 of the cal bench on the schematic decided
"positive" for settled inputs of -1.7 mV and -5.1 mV. Fast sample 4 of this
bench has an offset of -4.78 mV, so that in-loop error is about what the
comparator's own offset explains.

decision_error_mv is the largest input, averaged over 4 ns just before the
edge, that the comparator decided with the wrong sign. It counts every
evaluation with CMP_EN high, including those of the settling cycles, whose
decisions the search drops and whose input is still moving. In the 16
samples of seed 2 at typical on the schematic it reached 1.80 mV before the
change and 1.74 mV after. Every wrong decision above 0.25 mV in those runs
was made in a settling cycle, and the largest wrong decision that the search
took was 0.25 mV before and 0.22 mV after. Both lie within twice the
comparator's own sigma at typical (0.98 mV, table above).

Each sample's decisions bound the input at which its comparator changes its
answer in the loop. With the kick reduced to a third, that bound moved by
at most 0.3 mV in every one of the 16 samples, and the offsets after trim
moved by at most 0.01 mV. The common-mode kick therefore does not set the
decision errors. The largest bound, in sample 20013, lies between +1.9 mV
and +3.6 mV, about two sigma of the comparator's own offset. Whether each
bound matches the offset of the same draw in the comparator bench was not
established: strongarm alone with the draws of sample 20013, on an input
ramp from +1.5 mV to +4.0 mV, gave no change of decision, so either its
offset lies outside that ramp or the two benches do not draw the same
devices. The wrong decisions of up to 3.06 mV at typical in the design
review came from 16 mismatch draws whose seeds and view are not recorded in
the project, and were not reproduced here.

The other runs after the change give:

.. list-table::
   :header-rows: 1

   * - Run
     - decision_error_mv
     - offset_after_mv
     - cycles
   * - typical, extracted core, 10 samples
     - 0 to 0.81
     - 0.06 to 2.79
     - 15
   * - slow, schematic, 4 samples
     - 0 to 1.66
     - 0.24 to 3.97
     - 15
   * - fast, schematic, 4 samples
     - 0 to 1.79
     - 0.44 to 3.38
     - 15

At slow, the 2 samples run before the change gave the same decision errors
(0 and 1.66 mV) and offsets after trim (0.75 mV and 3.96 mV) as after it.
