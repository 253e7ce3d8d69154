CI time
=======

`make test` runs the Tcl tests and then the two sign-off configurations side
by side, each into its own log. signoff/cismix.toml runs the benches of the
whole mixer with the core from the project's merged extraction at three
corners. The gain, s11, cmfb, cm_step and startup rows run each corner at
-40 °C and 85 °C, the gain_typical and power rows add the typical corner at
27 °C, the calibration rows run 10 mismatch samples at each corner, and
dac_step, the noise bench and the model bench run once at each corner. The
logic bench, the reset test and the OpenROAD flow run once. The planted
faults rerun startup, half_step (dac_step at each corner), logic_bench and
logic_reset. signoff/mixer_core.toml runs DRC, LVS, core_gain at three
corners and both temperature ends and the current-density check, and its
planted faults rerun LVS and the current-density check. Every ngspice run
uses one thread.

Measured CI
-----------

`bash .ci/run` on a fresh clone of commit ee94c92 with an empty HOME took
20 min 32 s of wall time (1232 s) and 137.3 min of user CPU time (8236 s) on
this machine (8 cores), with no other job running. Both configurations ended
in SIGNOFF PASS. Within it the spec check of signoff/cismix.toml took 1049 s
and its four planted faults 154 s, and the spec check of
signoff/mixer_core.toml 237 s, DRC 8 s, LVS 2 s and its two faults 9 s, all
while the first configuration ran. The run before this work, at commit
2e2ba3f, took 58 min 45 s and 361.7 CPU minutes.

Levers
------

The levers were taken in the order below. The CPU times are of single
ngspice runs of `signoff sim` on this machine.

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

The new benches add about 10 CPU minutes (cm_step, six runs of about 90 s)
and a few seconds (noise, current density). The calibration runs are still
the largest share, 30 samples of about 165 s.
