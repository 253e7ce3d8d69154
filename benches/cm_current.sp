cismix common-mode current of the fold nodes, LO at rest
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
op
let pair_ua = 1e6 * (@m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[id])
let fixed_ua = 1e6 * (@m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xfold.xm8.msky130_fd_pr__pfet_01v8[id])
let cmfb_ua = 1e6 * (@m.xdut.xcore.xfold.xm11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xfold.xm12.msky130_fd_pr__pfet_01v8_lvt[id])
let fold_ua = 1e6 * (@m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xfold.xm10.msky130_fd_pr__pfet_01v8_lvt[id])
let ibrf_ua = 1e6 * @m.xdut.xbias.xm7.msky130_fd_pr__pfet_01v8[id]
let vcm = (v(ifp) + v(ifn)) / 2
let cm_error_mv = 1000 * (vcm - v(xdut.vcmref))
let vcmfb_v = v(xdut.vcmfb)
* what the CMFB part would give each side with the outputs at VCMREF
let need_ua = (cmfb_ua + fold_ua * (v(xdut.vcmref) / vcm - 1)) / 2
let reference_vds = v(xdut.xcore.xgm.refd)
let pair_vds = v(xdut.xcore.dp)
print pair_ua fixed_ua cmfb_ua fold_ua ibrf_ua cm_error_mv vcmfb_v need_ua reference_vds pair_vds
.endc
.end
