cismix bias points with the LO at rest
.include $ROOT/spice/cismix.spice

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

vdd vdd 0 {vdd}
iref 0 iref 10u

rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 25
rlon lon 0 25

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
save v(xdut.vlo) v(xdut.xcore.dp) v(xdut.fp) v(xdut.vcas) v(ifp) v(ifn)
save @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[vth]

* a transient rather than op, because the search holds its reset code only in transient
tran 1n 1u
let last = length(time) - 1
let vlo_v = v(xdut.vlo)[last]
let pair_drain_v = v(xdut.xcore.dp)[last]
let fold_v = v(xdut.fp)[last]
let vcas_v = v(xdut.vcas)[last]
let output_cm_v = (v(ifp)[last] + v(ifn)[last]) / 2
let pair_ua = 1e6 * @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id][last]
let m7_ua = 1e6 * @m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8[id][last]
let m9_vth_v = @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[vth][last]
print vlo_v pair_drain_v fold_v vcas_v output_cm_v pair_ua m7_ua m9_vth_v
.endc
.end
