cismix common-mode loop after the LO starts from rest
.include $ROOT/spice/cismix.spice

.param settle_bound_mv=20
.csparam bound_mv={settle_bound_mv}

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

vdd vdd 0 {vdd}
iref 0 iref 10u

* rf silent, source impedance kept
rrfp rfp 0 50
rrfn rfn 0 50

* lo at 0 dBm from 2 x 25 ohm, zero at the operating point
vlop losp 0 sin(0 0.3162 2.45g 0)
vlon losn 0 sin(0 -0.3162 2.45g 0)
rlop losp lop 25
rlon losn lon 25

* logic held in reset
vclk clks 0 0
rclk clks clk 50
vrst rsts 0 0
rrst rsts rst_n 50

cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k

.control
set num_threads=1
save v(ifp) v(ifn) v(vdd) v(xdut.vcmref) v(xdut.vcmfb) v(xdut.xcore.scp) v(xdut.xcore.scn)
tran 10p 1.5u 0 20p

* the post step reads the bound from the raw file
let settle_bound_mv = bound_mv + 0 * time
set filetype=ascii
write lo_start.raw v(ifp) v(ifn) v(vdd) v(xdut.vcmref) v(xdut.vcmfb) v(xdut.xcore.scp) v(xdut.xcore.scn) settle_bound_mv
.endc
.end
