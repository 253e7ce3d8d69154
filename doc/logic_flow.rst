Logic flow
==========

sar_cal is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow
in $FLOW_HOME (platform sky130hd). flow/logic_flow.tcl empties build/flow,
runs the flow there from rtl/sar_cal.sv up to the final report, and prints
the worst slack and the routing violations of the finished design. It is the
command of the logic_flow bench in signoff/cismix.toml, which holds the rows
logic_setup, logic_hold and logic_route, and `make flow` runs it outside
sign-off. The design configuration is flow/config.mk and the constraints are
flow/sar_cal.sdc. Verilator reads the same RTL file for d_cosim.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog (enum type, always_ff)
   * - ABC_AREA
     - 1
     - every path is a few ns against budgets of 10 ns and more
   * - CORNERS
     - slow fast
     - the flow repairs and reports both corners in one session
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
     - the slow corner is at -40 °C and 1.62 V, and at 1.60 V the -40 °C
       table is the slower one
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - the kit's fastest supply; its flip-flops are faster than those of
       ff_100C_1v95, and they set the hold paths
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair stops with some margin above zero
   * - DIE_AREA, CORE_AREA
     - 60 × 60 µm, core 48.8 × 49.0 µm
     - a fixed die keeps at least one strap of the stock met4 and met5 grid
       (27 µm pitch) in the core
   * - PLACE_DENSITY
     - 0.5
     - the cells fill about half of the core
   * - NUM_CORES
     - 1
     - one thread, for a reproducible run within a CI share
   * - POST_GLOBAL_ROUTE_TCL
     - flow/restore_clock.tcl
     - see below
   * - POST_FINAL_REPORT_TCL
     - flow/corner_slack.tcl
     - writes the worst setup and hold slack of each corner

The stock global route step writes a reference SDC by creating the clock
again from its period alone, which loses the 40 % waveform for detailed
routing and the final report. flow/restore_clock.tcl reads flow/sar_cal.sdc
again at the end of that step, so the final timing uses the waveform of the
constraints. Without it, the worst setup slack read -2.72 ns against a
falling edge at 50 ns.

Constraints
-----------

The search registers run on the falling edge of CLK and the reset
synchroniser on the rising edge. Every delay below is at both corners, with
cell and net delays derated by 0.95 early and 1.05 late.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clock CLK
     - 100 ns, high from 0 to 40 ns
     - 10 MHz at the 40 % end of the duty range, so the rising-to-falling
       paths (synchroniser to search, DEC to search) get the shortest high
       phase
   * - DEC input delay
     - 10 ns max, 0 ns min
     - the SR latch of strongarm sets DEC 7.6 ns after the rising edge at the
       slow corner and holds it through the falling edge
   * - output delay (TRIM, DONE, HALF, CMP_EN)
     - 50 ns max, 0 ns min, to the rising edge
     - at 60 % duty the next rising edge comes 40 ns after the falling edge
       that launches the outputs, 20 ns sooner than in the waveform, and the
       DAC keeps the last 30 ns of it, so the outputs get 10 ns
   * - RST_N
     - 10 ns bound to every register and output, no hold check
     - RST_N is asynchronous to CLK, and the search registers hold their
       reset values until the synchroniser output rises, so its release
       needs no clock relation
   * - output load
     - 10 fF
     - CMP_EN, the heaviest output, drives 4 µm of gate in strongarm
   * - input drive
     - sky130_fd_sc_hd__inv_2
     - a gate of ordinary strength on CLK, RST_N and DEC

The bound from RST_N to an output is written as 60 ns, because OpenSTA takes
the 50 ns output delay off a path delay bound that ends at a port.

Figures
-------

The flow writes its reports to build/flow/reports/sky130hd/sar_cal/base and
its metrics to build/flow/logs/sky130hd/sar_cal/base.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - setup_slack_ns, hold_slack_ns
     - the worst of the corners in 6_corner_slack.rpt, checked
       against finish__timing__setup__ws and finish__timing__hold__ws of
       6_report.json to 1 ps
   * - route_violations
     - detailedroute__route__drc_errors of 5_2_route.json, checked
       against the entries of 5_route_drc.rpt, plus the nets that
       check_antennas flags after detailed routing
   * - cells, area_um2
     - standard cells of the final design without fill (taps included)
   * - flow_cpu_s, flow_wall_s
     - the CPU time that the flow logs for its steps, and the script's own
       wall time

The script exits non-zero when a flow step fails, when a report or metric is
missing, when a line of the slack report does not parse, when a corner lacks
a constrained path, and when two sources of one figure disagree.

Results
-------

`signoff sim signoff/cismix.toml logic_flow --corner typical` gave the
figures below. The simulation corner has no bearing on the flow, which times
its own two Liberty corners. Slack comes from the routed layout with
parasitics extracted by OpenRCX in the flow's final report.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - setup slack (ns)
     - 7.260
     - 9.212
     - ≥ 0
   * - hold slack (ns)
     - 0.708
     - 0.210
     - ≥ 0
   * - routing violations
     - 0
     -
     - 0

The worst setup path runs from code[5] to TRIM[5] against the 10 ns output
budget, and the worst hold path from release_sync[0] to release_sync[1]. The
RST_N bound is met with 9.3 ns of slack.

The finished design has 155 standard cells of 1145 µm², with the 15-cycle
search and its two-bit settling count. The flow took 52 s of CPU time and
66 s of wall time on one thread of this machine. Repeated runs of the first
version of the search (149 cells of 1072 µm², 21 flip-flops) gave the same
slack and cell count each time.

The routed database and parasitics of the first version were also timed in one
OpenROAD session with ss_100C_1v60 and ff_100C_1v95. They gave a setup slack
of 7.62 ns and a hold slack of 0.223 ns, so the -40 °C tables are the worse
ones at both ends.

Not run
-------

The flow stops at its final report. No GDS of the logic is written, so
neither DRC nor LVS of the routed sar_cal has been run, and no gate-level
simulation of the flow's netlist has been run.
