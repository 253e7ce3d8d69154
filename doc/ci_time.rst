CI time
=======

The sign-off configuration signoff/cismix.toml runs the five benches of the
schematic at three corners. The gain, s11, cmfb and startup rows run each
corner at -40 °C and 85 °C, the gain_typical and power rows add the typical
corner at 27 °C, and the calibration rows run 10 mismatch samples at each
corner. Every ngspice run uses one thread.

Measured CPU time
-----------------

Each figure is the user CPU time of one ngspice run of the deck that
`signoff sim` wrote, rerun alone with `/usr/bin/time` on this machine (8
cores).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - cal, slow corner, sample 1 (1.7 µs transient, d_cosim)
     - 88 s
   * - gain, typical corner (1 µs transient)
     - 97 s
   * - startup, slow corner at -40 °C (4 µs transient, no LO)
     - 3.2 s
   * - cmfb, fast corner at -40 °C (op and AC)
     - 1.2 s
   * - s11, fast corner at -40 °C (op and AC)
     - 1.3 s

Projection
----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
   * - cal
     - 30
     - 44 min
   * - gain
     - 7
     - 11 min
   * - startup, cmfb, s11
     - 18
     - 0.5 min
   * - planted fault dc_block_small (gain at typical)
     - 1
     - 1.6 min

The total is about 57 CPU minutes, so about 8 minutes of simulation on 8
cores, plus the Tcl post steps (about 2 s for each gain or cal run) and the
build. The dac_step bench carries no row, so `signoff run` does not run it.

Measured CI
-----------

`bash .ci/run` on a fresh clone with an empty HOME took 13 min 17 s of wall
time and 71.8 min of user CPU time on this machine, including the package
installation, the build, the Tcl tests and `signoff run`. Within it the spec
check took 665 s and the planted fault 114 s. This is well inside the 30
minutes that CI aims at.

Drawn core
----------

signoff/mixer_core.toml runs core_gain, the gain case with the extracted core,
at three corners and two temperatures, six runs in all. The extracted core has
one transistor for each finger (242 in all), so one run of this deck took 284 s
of user CPU time at the typical corner and 85 °C, rerun alone as above, against
97 s for the schematic gain run. The six runs add about 28 CPU minutes, or
about 4 minutes on 8 cores, to the projection above. Its planted fault is
caught by LVS in a few seconds. The whole
`signoff run signoff/mixer_core.toml -j 2` took 16 min 9 s of wall time and
32.1 min of user CPU time on this machine while other jobs shared it.
