cismix common-mode current of the fold nodes, LO at rest
.include $ROOT/spice/cismix.spice

* the gain case at its operating point, where the rf and lo sources are at rest
.include $ROOT/benches/gain_case.inc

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
