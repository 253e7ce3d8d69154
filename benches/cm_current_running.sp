cismix common-mode current of the fold nodes, LO running
.include $ROOT/spice/cismix.spice

.include $ROOT/benches/gain_case.inc

.control
set num_threads=1

* rf sources silent, so each rf pin sees 50 ohm to ground
alter @vrfp[sin] = [ 0 0 2.452g ]
alter @vrfn[sin] = [ 0 0 2.452g ]

save v(ifp) v(ifn) v(xdut.vcmref) v(xdut.vcmfb)
+ @m.xdut.xcore.xfold.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xfold.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xfold.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 500n 0 20p

* averages over the last 100 ns, which hold whole lo periods
let cmfb = @m.xdut.xcore.xfold.xm11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xfold.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
let fold = @m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xfold.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
let common_mode = (v(ifp) + v(ifn)) / 2
meas tran cmfb_a avg cmfb from=400n to=499.8n
meas tran fold_a avg fold from=400n to=499.8n
meas tran vcm avg common_mode from=400n to=499.8n
meas tran vref avg v(xdut.vcmref) from=400n to=499.8n
meas tran vcmfb_v avg v(xdut.vcmfb) from=400n to=499.8n
let cmfb_ua = 1e6 * cmfb_a
let fold_ua = 1e6 * fold_a
let cm_error_mv = 1000 * (vcm - vref)
* what the CMFB part would give each side with the outputs at VCMREF
let need_ua = (cmfb_ua + fold_ua * (vref / vcm - 1)) / 2
print cmfb_ua fold_ua cm_error_mv vcmfb_v need_ua
.endc
.end
