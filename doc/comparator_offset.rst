Comparator offset
=================

strongarm decides the sign of IFP - IFN on every gated rising edge of CLK
during the search. Its input pair is nfet_01v8_lvt of 18/2 µm in two fingers
(36 µm² a device), and the circuit is symmetric, so its input offset comes
from device mismatch. The offset budget after trim allows the comparator
6 mV at three sigma, which is a sigma of 2 mV.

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
corners of signoff/cismix.limits.toml on the schematic. Each sample takes
about 7 CPU minutes. The configuration holds the sigma to at most 2 mV and
the mean to within ±1 mV.

Results
-------

The typical and slow samples come from `make comparator-offset`, and the fast
samples from `signoff sim runs/comparator.toml comparator_offset --corner
fast`, on the same files. Every figure is from the schematic of strongarm.
The sigma is that of the 10 samples (n - 1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - typical
     - -0.44
     - 0.98
     - -2.18
     - 1.19
   * - slow
     - -0.44
     - 0.95
     - -2.38
     - 0.99
   * - fast
     - 0.02
     - 1.92
     - -4.78
     - 2.59

The sigma keeps the 2 mV of the budget at every corner, with little room at
fast, and the mean stays within ±1 mV. The ramp moves by 0.4 mV a clock
cycle, so each offset is read to about ±0.2 mV, and the hysteresis of every
sample lies between -0.22 mV and +0.19 mV, within one step, so the
comparator shows no memory.

Comparison with the calibration
-------------------------------

In the first circuit, fast sample 4 of the cal bench on the schematic decided
"positive" for settled inputs of -1.7 mV and -5.1 mV. Fast sample 4 of this
bench has an offset of -4.78 mV, so that in-loop error is about what the
comparator's own offset explains, and no kickback, clock feedthrough or
unequal latch load was found to add to it.

In the CI run of `signoff run signoff/cismix.toml` with the extracted core
and the whole-unit half-LSB source, decision_error_mv was at most 0.73 mV at
typical, 1.39 mV at slow and 0.63 mV at fast over the 10 samples of each
corner, within the spread of the table above. The worst offsets after trim
were 2.4 mV, 3.5 mV and 1.8 mV.
