CI time
=======

`make test` runs two sign-off configurations. signoff/cismix.toml runs the
benches of the whole mixer with the core from its extracted layout at three
corners. The gain, s11, cmfb and startup rows run each corner at -40 °C and
85 °C, the gain_typical and power rows add the typical corner at 27 °C, the
calibration rows run 10 mismatch samples at each corner, and dac_step and the
model bench run once at each corner. The logic bench, the reset test and the
OpenROAD flow run once. The planted faults rerun gain_typical, half_step
(dac_step at each corner), logic_bench and logic_reset. Then
signoff/mixer_core.toml runs DRC, LVS and core_gain, the gain case at three
corners and both temperature ends, and its planted fault reruns LVS. Every
ngspice run uses one thread.

Measured CPU time
-----------------

Each figure is the user CPU time of one ngspice run of the deck that
`signoff sim` wrote, rerun alone on this machine (8 cores).

.. list-table::
   :header-rows: 1

   * - Run
     - Core
     - CPU time
   * - gain, typical corner (1 µs transient)
     - schematic
     - 97 s
   * - core_gain, typical corner at 85 °C (1 µs transient)
     - extracted
     - 284 s
   * - cal, slow corner, sample 1 (1.7 µs transient, d_cosim, Gear)
     - extracted
     - 305 s
   * - model bench, one corner (block benches, model in Icarus, 1 µs
       transistor gain case)
     - schematic
     - about 180 s
   * - logic bench (Icarus, 3974 searches)
     - model
     - 80 s
   * - OpenROAD flow of sar_cal
     - routed logic
     - 52 s
   * - cal, slow corner, sample 1 (trapezoidal)
     - schematic
     - 88 s
   * - dac_step, slow corner (1.05 µs transient with the LO running)
     - extracted
     - 315 s
   * - startup, cmfb, s11
     - schematic
     - 1 s to 3 s

The extracted core has one transistor for each drawn finger (242 in all)
against 13 multi-finger transistors in the schematic, which makes a transient run
about three times as long.

Projection
----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
   * - cal
     - 30
     - 150 min
   * - gain and core_gain
     - 13
     - 62 min
   * - planted fault vbp_replica_half (gain at typical)
     - 1
     - 5 min
   * - startup, cmfb, s11, dac_step
     - 21
     - 2 min

The total is about 220 CPU minutes, so about 28 minutes of simulation on 8
cores if every core stays busy, plus the Tcl post steps, the build, DRC and
LVS.

Measured CI
-----------

`bash .ci/run` on a fresh clone of commit 2e2ba3f with an empty HOME took
58 min 45 s of wall time and 361.7 min of user CPU time on this machine, with
no other job running. Within it the spec check of signoff/cismix.toml took
2540 s, its four planted faults 592 s, and the spec check of
signoff/mixer_core.toml about 6 minutes. DRC took 6 s and LVS 3 s. The
calibration transient is 2.0 µs, because the 15-cycle search ends at
1.76 µs, and dac_step runs the LO, which costs about 5 CPU minutes a corner
in the spec check and again in the fault half_lsb_quarter. This is well over
the 30 minutes that CI aims at. The 10 slow calibration samples are the
longest runs and start last, so the spec check ends with fewer runs than
cores for its last minutes.

Two earlier runs, for comparison: commit e001f21 (dac_step with the LO at
rest) took 42 min 2 s and 275.4 CPU minutes, and commit 9a039ce (1.7 µs
calibration transient, no model or logic) 49 min 32 s and 260.5 CPU minutes
while another job of two ngspice runs at a time shared the machine.
