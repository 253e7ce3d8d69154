CI time
=======

`make test` runs the Tcl tests and then the six sign-off configurations side
by side, each into its own log. signoff/cismix.toml runs the benches of the
whole mixer with every leaf from the project's merged extraction at three
corners. The gain, s11, cmfb, cm_step, cm_range and startup rows run each
corner at -40 °C and 85 °C, the gain_typical and power rows add the typical
corner at 27 °C, the calibration rows run 10 mismatch samples at each corner,
and dac_step, the noise bench and the model bench run once at each corner.
The logic bench, the reset test and the OpenROAD flow run once. The planted
faults rerun half_step (dac_step at each corner), logic_bench and
logic_reset. signoff/mixer_core.toml runs DRC, LVS, core_gain at three
corners and both temperature ends, lo_leak over 10 mismatch samples at each
corner, the current-table operating point and the current-density check, and
its planted faults rerun LVS and the current-density check. The four other
leaves' configurations run DRC, LVS, their own short benches at three
corners and one planted fault each, in about a minute together. Every
ngspice run uses one thread.

Measured CI
-----------

`bash .ci/run` on a fresh clone of commit fd10124 with an empty HOME, with
every leaf drawn and extracted, took 26 min 55 s of wall time (1615 s) and
189.8 min of user CPU time (11 391 s) on this machine (8 cores), with no
other job running, and all six configurations ended in SIGNOFF PASS. Within
it the spec check of signoff/cismix.toml took 1414 s and its three planted
faults 146 s, and the spec check of signoff/mixer_core.toml 547 s, while the
first configuration ran. The first run with every leaf extracted, on a fresh
clone of commit 41e306f before the comparator's input couplings were
balanced, took 26 min 18 s and 181.2 CPU minutes, with one helper process
using at most one core beside it for short runs of the comparator's own
benches, and also ended in SIGNOFF PASS everywhere. A third run, on a fresh
clone of commit 3b246e1, whose changes after fd10124 are documents and
plots, took 26 min 16 s and 184.2 CPU minutes with no other job running and
ended in SIGNOFF PASS everywhere. Its figures equal those of fd10124 to the
printed digits but for the last digit of a few common-mode figures (the IF
common mode at the release of RST_N reads 3.85 mV against 3.95 mV at worst
at typical), because Magic writes the extracted coupling capacitors in
another order on each build, with the same devices and values, which moves
the last digits of a transient. The last run, on a fresh clone of commit
ffe25a3, whose changes after 3b246e1 share two pieces of the post steps and
of the drawing procedures (the GDS unchanged) and add documents, took
28 min 42 s (1722 s) and 201.4 CPU minutes with no other job running, and
all six configurations ended in SIGNOFF PASS with every planted fault
caught. Its 2 minutes over the run of 3b246e1 for the same work show how
much a run varies on this machine, which leaves about a minute of margin
under 30 minutes at the slower end.

The gain in CPU time against the run at 008e923 below (318.4 CPU minutes)
comes mostly from the merged extraction of trim_dac. Its schematic has 116
transistors, a device for every unit source, switch and driver, and the
merge makes one device of each bit's units, 51 in all, against about 200 in
the whole mixer before. Two calibration samples at slow (`/usr/bin/time
signoff sim signoff/cismix.toml cal --corner slow --samples 2 -j 2`) took
528 s of user CPU time with the schematic trim_dac, cmfb_ota and strongarm,
365 s with trim_dac and cmfb_ota extracted and 402 s with strongarm
extracted too, whose extraction adds its wiring capacitance and keeps its
device count (49 and 50). The gain case at typical and 27 °C took 106 s
against 133 s on a shared machine.

The share of each bench in the run at fd10124, read from the times at which
each run folder was written (about two runs a core while the configurations
ran, so these are wall times of shared cores), is 7 256 s for the 30
calibration runs, 4 138 s for the three runs of the noise bench, 3 854 s for
the three runs of the model bench, 2 691 s for lo_leak, 1 765 s for the gain
runs and 1 504 s for core_gain, 693 s for cm_step and 406 s for cm_range.
A noise run takes about 23 minutes of shared wall time, so it is the longest
single run and sets the end of the configuration if it starts late.

Earlier runs
------------

`bash .ci/run` on a fresh clone of commit eedeeb4 with an empty HOME took
41 min 48 s of wall time (2508 s) and 296.4 min of user CPU time (17786 s) on
this machine (8 cores), with no other job running. Both configurations ended
in SIGNOFF PASS. Within it the spec check of signoff/cismix.toml took 2209 s
and its four planted faults 233 s, and the spec check of
signoff/mixer_core.toml 926 s, DRC 14 s, LVS 2 s and its two faults 13 s, all
while the first configuration ran. A second run on a fresh clone of commit
008e923, whose changes after eedeeb4 are documents, row reasons and one
refactor of the calibration post step, took 45 min 0 s (2700 s) and
318.4 CPU minutes, passed with both configurations in SIGNOFF PASS, and gave
the same worst figures to the printed digits. The 30-minute aim was missed.

Two causes add up. The machine of this run is slower than that of the
earlier record: the gain case at typical and 27 °C (`signoff sim
signoff/cismix.toml gain --corner typical --at temp=27 -j 1`, alone on the
machine) takes 190 s of CPU at commit c6ac12c, which the earlier record
gives as 97 s, and 161 s at eedeeb4, with the same 100 000 time points. Single
runs here vary by about 15 %. At that ratio the earlier run of 137 CPU
minutes would take 230 CPU minutes or more here, about 30 minutes of wall
time on 8 cores. The rest is new work: lo_leak adds 30 runs of a 600 ns
transient (about 40 CPU minutes) and cm_range six runs of two 500 ns
transients (about 5 CPU minutes).

The earlier record, at commit ee94c92 on the earlier machine, was 20 min 32 s
and 137.3 CPU minutes. The run before that, at commit 2e2ba3f, took
58 min 45 s and 361.7 CPU minutes.

The share of each bench in the run above, read from the times at which each
run folder was written (the machine carried about two runs a core while both
configurations ran, so these are wall times of shared cores), is 11 136 s for
the 30 calibration runs, 5 100 s for the 13 gain and core_gain runs, 4 733 s
for lo_leak, 1 141 s for cm_step, 636 s for cm_range and 433 s for dac_step,
so about half of the CPU time goes to the calibration. A 30-minute CI on this
machine needs about a quarter less CPU time. The levers left are shorter
settling windows in the gain, cm_step, lo_leak and cm_range decks, whose
common-mode loop now settles within 160 ns, and a longer time step in the
calibration and gain decks. Each changes the numerics of a locked row's
bench and needs a side-by-side run of its figures over the samples before it
is taken, which was not done.

Levers
------

The first three levers below were taken for the record at ee94c92, and
their CPU times are of single ngspice runs of `signoff sim` on the machine of
that record. The last two came with the drawn leaves.

.. list-table::
   :header-rows: 1

   * - Lever
     - Measured effect
   * - The core is simulated from the project's own extraction
       (layout/extract.tcl and layout/merge_fingers.tcl), with each set of
       fingers on the same terminals merged into one device with nf and the
       total width, 17 devices in place of 242, signed off through the
       `extracted` key
     - gain at typical and 27 °C: 97 s against 224 s on the one-finger
       extraction, with 19.700 dB against 19.699 dB, the same phase to 0.1°,
       the same power and the same LO at the RF pins; cal at slow:
       about 165 s a sample against 305 s
   * - signoff/mixer_core.toml runs beside signoff/cismix.toml
     - its 4 minutes of spec check and faults no longer add to the wall time
   * - the fault vbp_replica_half is aimed at the startup row, which reads
       827.6 mV of CM error at fast and -40 °C, instead of gain_typical
     - six start-up runs of a few seconds each in place of a 97 s gain run
   * - shorter time steps or settling times
     - not taken, so no side-by-side check of codes, gain and phase margin
       was needed
   * - every leaf is simulated from its merged extraction, trim_dac as 51
       devices in place of its 116 schematic transistors
     - two calibration samples at slow: 365 s of CPU time against 528 s
       with the schematic leaves, on this machine
   * - the planted circuit faults sit in the leaves' own configurations,
       whose benches run in seconds; vbp_replica_half was dropped once bias
       was drawn, and iref_diode_half in signoff/bias.toml takes its place
     - the three faults of signoff/cismix.toml took 147 s

The new benches add about 10 CPU minutes (cm_step, six runs of about 90 s)
and a few seconds (noise, current density). The calibration runs are still
the largest share, 30 samples of about 165 s.
