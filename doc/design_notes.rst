Design notes
============

Each entry is a design failure met while building cismix, with its cause and
the fix. All runs named here are schematic simulations with the kit's models.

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
heavier load.

Common-mode loop phase margin at fast and cold
----------------------------------------------

With 4.1 pF at the OTA output the common-mode loop crossed 0 dB at 6.0 MHz
with 44.3° of phase margin at the fast corner and -40 °C (cmfb bench). The
CMFB part of fold_out has a gm of about 0.31 mS rather than the planned
0.25 mS, because its range must reach 110 µA at every corner. The OTA
capacitor is now 60 × 60 µm (about 7.3 pF at typical), which moves the
crossover to 3.7 MHz and gives 60.4° there.
