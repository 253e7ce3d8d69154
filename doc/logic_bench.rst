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
pole and the largest LSB. These parameters were fitted by the model bench at
the slow corner (`make model-parameters`): LSB 4.07 mV, half-LSB step
-2.04 mV, output pole 27.1 ns. The pole was 26.0 ns until the comparator's
charge-return devices (M46 and M47 of strongarm) added about 0.3 pF of gate
capacitance to each IF output. The model steps every 500 ps, 1/54 of the
pole. RF and LO are zero.
CLK is 10 MHz and its edges fall half a model step after the model's
updates. RST_N changes 20 ns or 80 ns after a rising CLK edge, never on a
clock edge, except in three searches released 1 ns after a rising edge at
60 % duty. Such a release misses that edge in the reset synchroniser and
gives the longest search, 15.59 periods.

Every search starts with a falling edge of RST_N, two or more cycles under
reset, and a release. The bench waits for DONE, checks the final code, and
then toggles the comparator's latch twice while CLK is high, and the outputs
must not move. The next search starts with a reset after DONE.

The final code is judged against the model's transfer. With v(code) the IF
offset at that code with HALF off and the threshold the model's comparator
offset plus the case's, the residual v(code) - threshold must lie within
LSB/2 + 0.2 mV, which is 2.23 mV. Where v(0) - threshold exceeds that bound
the code must be 0, and where v(63) - threshold lies below its negative the
code must be 63.

.. list-table::
   :header-rows: 1

   * - Case
     - Searches
     - Checks
   * - Untrimmed offset from -153.3 mV to +153.3 mV (34 LSB + 15 mV) in
       0.5 mV steps, comparator offset 0, +9 mV and -9 mV, CLK 60 % and 40 %
       high. Release alternates between CLK high and CLK low.
     - 3684
     - code or rail code, every search check below
   * - Settled input 0.25 mV below and above the threshold at the trial of
       each code from 1 to 63, comparator offset 0, CLK 60 % and 40 % high
     - 252
     - a decision taken 0.25 mV from the threshold must be right
   * - Release 1 ns after a rising CLK edge at -60 mV, +3.1 mV and +60 mV,
       CLK 60 % high
     - 3
     - DONE within 16 cycles of the release
   * - RST_N asserted 1 to 16 rising edges after release, 20 ns and 80 ns
       after the edge, at +47.3 mV, then a new search at -23.4 mV, CLK 60 %
       high. Three of these resets fall after DONE (edge 15 at 80 ns and
       edge 16 at both phases), as the bench's cuts_after_done figure counts.
     - 32
     - outputs and registers at their reset values 1 ns after RST_N falls,
       new search
   * - First decision at ±60 mV with the comparator latch preset to the
       wrong decision, and to X, after release and before its first gated
       edge, and a plain search at -60 mV, CLK 60 % and 40 % high
     - 10
     - the preset must never reach the code

Every search is also checked for the following:

- TRIM at 100000 and DONE, HALF and CMP_EN low 1 ns after RST_N falls and
  just before release, and, read through the hierarchy because the outputs
  are gated by RST_N, the state at IDLE, code and trial at 100000, the
  settling count and the reset synchroniser at 0 and half_q, enable_q and
  done_q low;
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
   * - cuts_after_done
     - resets of the cut cases that fell after DONE
   * - longest_search_cycles
     - longest time from release to DONE, in CLK periods
   * - worst_residual_mv
     - largest residual of an in-range search
   * - failures
     - failed checks, held to 0 by the row logic_bench

Settling of each trial
~~~~~~~~~~~~~~~~~~~~~~

A trial's code step is made on a falling edge and decided on the next rising
edge, so without an extra cycle the output has only the low phase to settle,
which is 40 ns at 60 % and 60 ns at 40 %. With the 26 ns pole a 2-unit step
of 8.1 mV still lacks 1.7 mV after 40 ns and a 1-unit step 0.87 mV, and a
settled input that close to the threshold is decided wrongly and leaves the
search one code away. With one extra cycle (140 ns) the 16-unit step of bit 4
still lacks 0.3 mV, more than the 0.2 mV allowance. The transistors show the
same time constant. ``signoff sim signoff/cismix.toml dac_step --corner slow``
(schematic) leaves 9.85 mV of a 53.0 mV step after 40 ns and 0.14 mV after
140 ns, a time constant of about 23.7 ns.

The search therefore gives every trial after the first one extra cycle and
the trial of bit 4 two, which makes 15 cycles from release to DONE against
the 16 of the specification. Three versions of the search were run on this
bench, the first two as scratch copies of rtl/sar_cal.sv. The first
column of failures used the provisional parameters of the first bench (LSB
4.3 mV, half-LSB step -2.15 mV, pole 26 ns), the second a copy with the pole
23.7 ns and LSB 3.32 mV of the dac_step run above.

.. list-table::
   :header-rows: 1

   * - Search
     - Cycles
     - failures (provisional slow parameters)
     - failures (pole 23.7 ns, LSB 3.32 mV)
   * - extra cycle for bits 4, 3 and 2
     - 12
     - 525
     - 322
   * - extra cycle for bits 4 to 0
     - 14
     - 2, the bit 4 boundary cases
     - 0
   * - as above, with a second extra cycle for bit 4 (committed)
     - 15
     - 0
     - 0

Results
~~~~~~~

``tclsh rtl/logic.tcl logic`` (the command of the bench logic; model, fitted
slow parameters, no corner applied) on the committed sar_cal gave the
following:

.. list-table::
   :header-rows: 1

   * - searches
     - checks
     - cuts_after_done
     - longest_search_cycles
     - worst_residual_mv
     - failures
   * - 3981
     - 83981
     - 3
     - 15.59
     - 2.196
     - 0

The longest search is counted from the release of RST_N, which falls
between clock edges, so it reads 0.4 cycles more than the rising edges that
the cal bench counts.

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

Planted faults
--------------

settling_reset_dropped (tests/faults/settling_reset_dropped.patch) removes
the clearing of the settling count from the reset branch of sar_cal. The row
logic_reset catches it. On a scratch copy with the patch applied, ``tclsh
rtl/logic.tcl logic_reset`` gave unknown_outputs = 6, since the count is
unknown in all six cases from 37 ns, against 0 on the clean copy. The logic
bench sees it too. On a scratch copy ``tclsh rtl/logic.tcl logic`` gave
failures = 9857: the settling count read through the hierarchy is unknown
or left over from the last search under reset (7978 failures), and a count
left over delays DONE to 16.2 to 16.6 cycles after release (1853 failures).
The fault stays aimed at logic_reset, the shorter run.

settling_one_short (tests/faults/settling_one_short.patch) sets the settling
count one short, so bit 4 gets one extra cycle and bits 3 to 0 none. The
model's IF pole exposes it. On a scratch copy ``tclsh rtl/logic.tcl logic``
gave failures = 973, a longest search of 10.40 cycles and a worst residual of
8.95 mV, and the row logic_bench catches it.

Both faults are entries of signoff/cismix.toml and are judged by the faults
check of ``signoff run``.
