current_design sar_cal

# clock
# the waveform is the 40 % end of the duty range, so the rising-to-falling
# paths (synchroniser to search, DEC to search) get the shortest high phase
set clk_period 100.0
set high_phase 40.0
create_clock -name CLK -period $clk_period -waveform [list 0 $high_phase] [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# CMP_EN, the heaviest output, drives 4 um of gate in strongarm (about 7 fF)
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CLK RST_N DEC}]
set_load 0.01 [all_outputs]

# comparator decision
# the SR latch sets DEC 7.6 ns after the rising edge at the slow corner and
# holds it through the falling edge
set_input_delay -clock CLK -max 10.0 [get_ports DEC]
set_input_delay -clock CLK -min 0.0 [get_ports DEC]

# trim and comparator controls
# the outputs change on the falling edge and the comparator evaluates on the
# next rising one. At 60 % duty that edge comes 40 ns after the fall, 20 ns
# sooner than in this waveform, and the DAC keeps the last 30 ns to settle
set low_phase_shrink [expr {$clk_period - 2 * $high_phase}]
set settling 30.0
set output_delay [expr {$low_phase_shrink + $settling}]
set_output_delay -clock CLK -max $output_delay [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# reset
# RST_N is asynchronous to CLK. Its release can't upset the search registers,
# which hold their reset values until the synchroniser output rises, so only a
# bound of a tenth of the period is kept. A bound to an output port has the
# output delay taken off it, so that delay is added back
set reset_bound 10.0
set_max_delay $reset_bound -ignore_clock_latency -from [get_ports RST_N] -to [all_registers]
set_max_delay [expr {$reset_bound + $output_delay}] -from [get_ports RST_N] -to [all_outputs]
set_false_path -hold -from [get_ports RST_N]
