cismix conversion gain and supply power
.include $ROOT/spice/mixer_core.spice
.include $ROOT/spice/cismix.spice

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 10u

* rf at -30 dBm from 2 x 50 ohm
vrfp rfsp 0 sin(0 14.14m 2.452g)
vrfn rfsn 0 sin(0 -14.14m 2.452g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* lo at 0 dBm from 2 x 25 ohm
vlop losp 0 sin(0 0.3162 2.45g)
vlon losn 0 sin(0 -0.3162 2.45g)
rlop losp lop 25
rlon losn lon 25

* logic held in reset
vclk clks 0 0
rclk clks clk 50
vrst rsts 0 0
rrst rsts rst_n 50

* next stage
cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k

.control
set num_threads=1
save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) v(vdd) i(vdd)
save @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xdac.xm_unit0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xdac.xm_unit0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 5p 1u 499n 10p
meas tran supply_a avg i(vdd) from=500n to=1u
let power_mw = -1000 * supply_a * v(vdd)[0]
echo "power_mw = $&power_mw"
set filetype=ascii
write gain.raw
.endc
.end
