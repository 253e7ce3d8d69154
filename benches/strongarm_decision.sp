strongarm decisions near zero input

xdut inp inn clk en rst_n dec vdd 0 strongarm

vdd vdd 0 {vdd}

* the level node holds the wanted input in mV; each source gives 0.6 of it
* because the 50 kohm across the inputs and the two 5 kohm loads divide it
* by 1.2
vlevel level 0 pwl(0 1.5 205n 1.5 206n -1.5
+ 305n -1.5 306n -1.25 405n -1.25 406n -1.0 505n -1.0 506n -0.75
+ 605n -0.75 606n -0.5 705n -0.5 706n -0.25 805n -0.25 806n 0
+ 905n 0 906n 0.25 1005n 0.25 1006n 0.5 1105n 0.5 1106n 0.75
+ 1205n 0.75 1206n 1.0 1305n 1.0 1306n 1.25 1405n 1.25 1406n 1.5
+ 1505n 1.5 1506n 1.25 1605n 1.25 1606n 1.0 1705n 1.0 1706n 0.75
+ 1805n 0.75 1806n 0.5 1905n 0.5 1906n 0.25 2005n 0.25 2006n 0
+ 2105n 0 2106n -0.25 2205n -0.25 2206n -0.5 2305n -0.5 2306n -0.75
+ 2405n -0.75 2406n -1.0 2505n -1.0 2506n -1.25 2605n -1.25 2606n -1.5)
vcm cm 0 {vdd/2}
einp sp cm level 0 0.6m
einn sn cm level 0 -0.6m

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
save v(inp) v(inn) v(clk) v(en) v(dec) v(vdd) v(level)
tran 20p 2.78u 0 50p
set filetype=ascii
write decision.raw
.endc
.end
