cismix offset calibration
.include $ROOT/spice/cismix.spice

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

vdd vdd 0 {vdd}
iref 0 iref 10u

* rf silent, source impedance kept
rrfp rfp 0 50
rrfn rfn 0 50

vlop losp 0 sin(0 0.3162 2.45g)
vlon losn 0 sin(0 -0.3162 2.45g)
rlop losp lop 25
rlon losn lon 25

* 10 MHz, 60 % high, reset released 5 ns before a falling edge
vclk clks 0 pulse(0 {vdd} 99.5n 1n 1n 59n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 254.5n 0 255.5n {vdd})
rrst rsts rst_n 50

cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k

* trapezoidal steps collapse at CLK edges with the extracted core, see the design notes
.option method=gear

.control
set num_threads=1
save v(ifp) v(ifn) v(vdd) v(clk) v(rst_n) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.dec) v(xdut.cmp_en)
save v(xdut.vcmfb) v(xdut.vcmref) v(xdut.xcore.scp) v(xdut.xcore.scn)
tran 10p 2u 0 20p
set filetype=ascii
write cal.raw
.endc
.end
