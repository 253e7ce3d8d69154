cismix model fit: comparator input offset
.include blocks.spice
.include operating.spice

xdut inp inn clk en rst_n dec vdd 0 strongarm

vdd vdd 0 {vdd}

* IF outputs: load resistor from the core, next stage across. The ramp is
* centred on ramp_centre of operating.spice, which model/model.tcl moves when
* the offset of a mismatch sample lies outside the ramp.
vinp sp 0 pwl(0 {vdd/2 + ramp_centre/2 - 1.2m} 400n {vdd/2 + ramp_centre/2 - 1.2m}
+ 1.6u {vdd/2 + ramp_centre/2 + 1.2m} 2.8u {vdd/2 + ramp_centre/2 - 1.2m})
vinn sn 0 pwl(0 {vdd/2 - ramp_centre/2 + 1.2m} 400n {vdd/2 - ramp_centre/2 + 1.2m}
+ 1.6u {vdd/2 - ramp_centre/2 - 1.2m} 2.8u {vdd/2 - ramp_centre/2 + 1.2m})
rsp sp inp 5k
rsn sn inn 5k
cinp inp 0 2p
cinn inn 0 2p
cin inp inn 2p
rin inp inn 50k

* LO ripple of the core at the IF pins (0.47 mV common mode at 2 f_LO,
* 0.05 mV differential at f_LO), as currents into the 2 pF loads
iripp 0 inp sin(0 29u 4.9g)
iripn 0 inn sin(0 29u 4.9g)
iripd inp inn sin(0 4.6u 2.45g)

* gated clock as in cismix: 60 % high, EN and RST_N change while CLK is low
vclk clks 0 pulse(0 {vdd} 99.5n 1n 1n 59n 100n)
rclk clks clk 50
ven en 0 pwl(0 0 160.2n 0 160.4n {vdd})
vrst rsts 0 pwl(0 0 54.5n 0 55.5n {vdd})
rrst rsts rst_n 50

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(dec) v(vdd)
tran 20p 2.85u 0 20p
let input = v(inp) - v(inn)
let level = v(vdd)[0] / 2

* DEC at the foot of the ramp, at its top and at its end, each held from the
* last gated edge. Unless it reads low, high and low the comparator did not
* switch both ways within the ramp, and the edge measures below would fail.
meas tran dec_foot find v(dec) at=395n
meas tran dec_top find v(dec) at=1.695u
meas tran dec_end find v(dec) at=2.845u
let foot_high = dec_foot gt level
let top_high = dec_top gt level
let end_high = dec_end gt level
print foot_high top_high end_high

if foot_high eq 0 and top_high eq 1 and end_high eq 0
  * first rise of DEC on the way up and first fall on the way down
  meas tran rise_time when v(dec)=$&level rise=1 td=300n
  meas tran fall_time when v(dec)=$&level fall=1 td=1.65u

  * DEC follows the gated rising edge by a few ns, so the edge that flipped it
  * is the last multiple of 100 ns; the two inputs either side are averaged
  let rise_edge = 100n * floor(rise_time / 100n)
  let fall_edge = 100n * floor(fall_time / 100n)
  let from_after = rise_edge - 5n
  let to_after = rise_edge - 1n
  let from_before = rise_edge - 105n
  let to_before = rise_edge - 101n
  meas tran rise_after avg input from=$&from_after to=$&to_after
  meas tran rise_before avg input from=$&from_before to=$&to_before
  let from_after = fall_edge - 5n
  let to_after = fall_edge - 1n
  let from_before = fall_edge - 105n
  let to_before = fall_edge - 101n
  meas tran fall_after avg input from=$&from_after to=$&to_after
  meas tran fall_before avg input from=$&from_before to=$&to_before

  let rising_mv = 500 * (rise_after + rise_before)
  let falling_mv = 500 * (fall_after + fall_before)
  let offset_mv = (rising_mv + falling_mv) / 2
  let hysteresis_mv = rising_mv - falling_mv
  print rising_mv
  print falling_mv
  print offset_mv
  print hysteresis_mv
end
.endc
.end
