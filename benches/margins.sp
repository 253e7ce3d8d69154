cismix device margins of the core in the gain case
.include $ROOT/spice/cismix.spice
.include $ROOT/benches/gain_case.inc

.control
set num_threads=1
save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn)
save @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 5p 1u 499n 10p
set filetype=ascii
write gain.raw
.endc
.end
