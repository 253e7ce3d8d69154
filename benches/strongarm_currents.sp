strongarm supply and clock currents over a clock period

xdut inp inn clk en rst_n dec vdd_dut vss_dut strongarm
vvdd vdd vdd_dut 0
vvss vss_dut 0 0

vsupply vdd 0 {vdd}

* +1 mV and -1 mV at the inputs in turn, so that the SR latch and the
* output buffer switch in every period
vlevel level 0 pulse(-1.2m 1.2m 205n 1n 1n 99n 200n)
vcm cm 0 {vdd/2}
einp sp cm level 0 0.5
einn sn cm level 0 -0.5

* IF outputs: fold_out's 5 kohm loads and the IF load of cismix
rsp sp inp 5k
rsn sn inn 5k
cinp inp 0 2p
cinn inn 0 2p
cin inp inn 2p
rin inp inn 50k

* 10 MHz, 60 % high, through 50 ohm; RST_N clears the SR latch and EN rises
* with the bridge's 200 ps edge, both while CLK is low
vclk clks 0 pulse(0 {vdd} 99.5n 1n 1n 59n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 54.5n 0 55.5n {vdd})
rrst rsts rst_n 50
ven en 0 pwl(0 0 175n 0 175.2n {vdd})
cdec dec 0 5f

.control
set num_threads=1
save i(vvdd) i(vvss) i(vclk) v(dec) v(clk)
tran 20p 800n 0 50p
let clk_magnitude = abs(i(vclk))

* branches of the current table in mA, each the mean over one clock
* period, from the first gated edge at 200 ns
let count = 6
let supply = vector(count)
let ground = vector(count)
let clock = vector(count)
let k = 0
while k < count
  let from = 200n + k * 100n
  let to = from + 100n
  meas tran supply_mean avg i(vvdd) from=$&from to=$&to
  meas tran ground_mean avg i(vvss) from=$&from to=$&to
  meas tran clock_mean avg clk_magnitude from=$&from to=$&to
  let supply[k] = 1000 * supply_mean
  let ground[k] = 1000 * ground_mean
  let clock[k] = 1000 * clock_mean
  let k = k + 1
end
print supply ground clock
setplot new
let vdd_rail = tran1.supply
let vss_rail = tran1.ground
let clk = tran1.clock
set filetype=ascii
write currents.raw vdd_rail vss_rail clk
.endc
.end
