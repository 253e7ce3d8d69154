Logic bench and reset test
==========================

sar_cal is checked in Icarus (``iverilog -g2012``) by two testbenches. The
logic bench runs the real RTL around the real-number model of the mixer, and
the reset test runs sar_cal alone. Neither simulates transistors. The
search on the transistors is judged by the cal rows.

``tclsh rtl/logic.tcl logic`` and ``tclsh rtl/logic.tcl logic_reset`` compile
and run them. signoff/cismix.toml calls the same commands as the command
benches logic and logic_reset, with no corners, and ``make logic`` runs both
into build/logic. The script exits 1 if iverilog or vvp fails, if iverilog
prints a warning, if a line of the output is neither a figure nor a reported
failure, or if the bench's figure is not printed exactly once.

Logic bench
-----------

rtl/sar_cal_bench.sv connects sar_cal to cismix_model with the parameters of
model/parameters/slow.svh, because the slow corner has the longest output
pole and the largest LSB. These parameters are provisional budget values (LSB
4.3 mV, half-LSB step -2.15 mV, output pole 26 ns) until the model bench fits
them. The model steps every 500 ps, 1/52 of the pole. RF and LO are zero.
CLK is 10 MHz and its edges fall half a model step after the model's
updates. RST_N changes only 20 ns or 80 ns after a rising CLK edge, never on
a clock edge.

Every search starts with a falling edge of RST_N, two or more cycles under
reset, and a release. The bench waits for DONE, checks the final code, and
then toggles the comparator's latch twice while CLK is high, and the outputs
must not move. The next search starts with a reset after DONE.

The final code is judged against the model's transfer. With v(code) the IF
offset at that code with HALF off and the threshold the model's comparator
offset plus the case's, the residual v(code) - threshold must lie within
LSB/2 + 0.2 mV, which is 2.35 mV. Where v(0) - threshold exceeds that bound
the code must be 0, and where v(63) - threshold lies below its negative the
code must be 63.

.. list-table::
   :header-rows: 1

   * - Case
     - Searches
     - Checks
   * - Untrimmed offset from -161.2 mV to +161.2 mV (34 LSB + 15 mV) in
       0.5 mV steps, comparator offset 0, +9 mV and -9 mV, CLK 60 % and 40 %
       high. Release alternates between CLK high and CLK low.
     - 3870
     - code or rail code, every search check below
   * - Settled input 0.25 mV below and above the threshold at the trial of
       each code from 1 to 63, comparator offset 0, CLK 60 % and 40 % high
     - 252
     - a decision taken 0.25 mV from the threshold must be right
   * - RST_N asserted 1 to 14 rising edges after release, 20 ns and 80 ns
       after the edge (five of them after DONE), at +47.3 mV, then a new
       search at -23.4 mV, CLK 60 % high
     - 28
     - outputs at their reset values 1 ns after RST_N falls, new search
   * - First decision at ±60 mV with the comparator latch preset to the
       wrong decision, and to X, after release and before its first gated
       edge, and a plain search at -60 mV, CLK 60 % and 40 % high
     - 10
     - the preset must never reach the code

Every search is also checked for the following:

- TRIM at 100000 and DONE, HALF and CMP_EN low 1 ns after RST_N falls and
  just before release;
- TRIM at 100000 with HALF on at the first gated rising edge;
- no output change while CLK is high, so CMP_EN never cuts a gated clock
  pulse;
- DONE within 16 cycles of the release, with HALF and CMP_EN low;
- TRIM, DONE, HALF and CMP_EN unchanged for two cycles after DONE while the
  latch is toggled.

The bench prints the figures below, with a line for every failed check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - searches
     - searches run
   * - checks
     - checks made
   * - longest_search_cycles
     - longest time from release to DONE, in CLK periods
   * - worst_residual_mv
     - largest residual of an in-range search
   * - failures
     - failed checks, held to 0 by the row logic_bench

Results
~~~~~~~

``signoff sim signoff/cismix.toml logic --corner typical`` (model, slow
parameters, no corner applied) on the committed sar_cal gave the following:

.. list-table::
   :header-rows: 1

   * - searches
     - checks
     - longest_search_cycles
     - worst_residual_mv
     - failures
   * - 4160
     - 70940
     - 12.40
     - 3.900
     - 525

The row logic_bench is therefore missed and stays in signoff/pending. Every
failure is a final code one LSB from the best one, and every other check
passed. 523 failures come from the trials of bits 1 and 0 (370 at 60 % and
153 at 40 %), and two from the trial of bit 4 in the 0.25 mV boundary cases
of codes 16 and 48 at 60 %. The worst residual is 3.90 mV against a bound of
2.35 mV.

Settling of bits 1 and 0
~~~~~~~~~~~~~~~~~~~~~~~~

Bits 1 and 0 are decided on the rising edge that follows their code step, so
the output has only the low phase to settle, which is 40 ns at 60 % and 60 ns
at 40 %. With a 26 ns pole a 2-unit step of 8.6 mV still lacks 1.85 mV after
40 ns, and a 1-unit step lacks 0.92 mV. A settled input that close to the
threshold is decided wrongly and leaves the search one code away. The
transistors show the same time constant. ``signoff sim signoff/cismix.toml
dac_step --corner slow`` (schematic) leaves 9.85 mV of a 53.0 mV step after
40 ns and 0.14 mV after 140 ns, which is a time constant of about 23.7 ns
with an LSB of 3.32 mV. The trial of bit 4 gets its extra cycle, but at
26 ns its 16-unit step still lacks 0.31 mV after 140 ns, more than the
0.2 mV allowance.

Three versions of the search were run on this bench. Each was a scratch copy
of rtl/sar_cal.sv, and only the first is committed.

.. list-table::
   :header-rows: 1

   * - Search
     - Cycles
     - failures (slow.svh)
     - failures (pole 23.7 ns, LSB 3.32 mV)
   * - committed, extra cycle for bits 4, 3 and 2
     - 12
     - 525
     - 322
   * - extra cycle for bits 4 to 0 (``settling <= |trial[5:1]``)
     - 14
     - 2, the bit 4 boundary cases
     - 0
   * - as above, with a second extra cycle for bit 4
     - 15
     - 0
     - 0

The last column used a scratch copy of slow.svh with TAU 23.7 ns, LSB
3.32 mV and HALF_STEP -1.66 mV, the figures of the dac_step run above, and
searched 3362 cases because the sweep follows the LSB. The longest search
was 14.40 cycles for the second version and 15.40 for the third, within the
16 of the specification.

Neither longer search is committed. The cal bench releases RST_N at 255 ns
and reads the offset after trim from 1.60 µs to 1.70 µs, and its transient
ends at 1.7 µs. A 14-cycle search ends at about 1.66 µs and a 15-cycle one
at about 1.76 µs, so the cal bench's window and stop time must move with the
search, and the cal rows must be run again at every corner.

Reset test
----------

rtl/sar_cal_reset.sv holds six instances of sar_cal, so that each case
starts from power-up with every register unknown. RST_N starts high and
falls at 25 ns, a real falling edge after time zero, and rises at 335 ns.
In each case one input, or both, is held at X or at 0 from time zero to
290 ns. Otherwise CLK runs at 10 MHz with edges on multiples of 50 ns, and
DEC follows a pseudo-random pattern that changes on falling edges.

.. list-table::
   :header-rows: 1

   * - Case
     - CLK under reset
     - DEC under reset
   * - 0
     - X
     - running
   * - 1
     - 0
     - running
   * - 2
     - running
     - X
   * - 3
     - running
     - 0
   * - 4
     - X
     - X
   * - 5
     - 0
     - 0

From 37 ns to 3 µs, every 10 ns, the test reads TRIM, DONE, HALF and CMP_EN
and, through the hierarchy, state, code, trial, settling, release_sync,
half_q, enable_q and done_q. The output gating shows reset values while
RST_N is low whatever the registers hold, so the registers are read as well.
unknown_outputs counts each signal of each case that held X or Z at least
once. The test also prints finished, the number of cases with DONE high at
the end. The RTL has no declaration initialisers, which would hide a
dropped reset assignment.

``signoff sim signoff/cismix.toml logic_reset --corner typical`` gave
unknown_outputs = 0 and finished = 6, so the row logic_reset is met.

Planted fault
-------------

settling_reset_dropped (tests/faults/settling_reset_dropped.patch) removes
``settling <= 1'b0`` from the reset branch of sar_cal. The row logic_reset
catches it. On a scratch copy with the patch applied, ``signoff sim
signoff/cismix.toml logic_reset --corner typical`` gave unknown_outputs = 6,
since settling is unknown in all six cases from 37 ns, against 0 on the
clean copy.

The logic bench does not see this slip. Icarus takes the else branch of an
if on an unknown condition, so the first search runs as usual. A reset that
cuts a settling cycle leaves the flag set and costs the next search one
cycle, which the patched bench showed as a longest search of 13.40 cycles
with the code still right and the same 525 failures as the clean RTL.

signoff's faults check was started with ``signoff run signoff/cismix.toml
--only faults -j 2`` and stopped before it ended, because it begins with the
whole spec check on a clean copy of the project, calibration runs included.
It has not judged this fault.
