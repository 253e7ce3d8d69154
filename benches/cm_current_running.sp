cismix common-mode current of the fold nodes, LO running
.include $ROOT/spice/cismix.spice

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

vdd vdd 0 {vdd}
iref 0 iref 10u

rrfp rfp 0 50
rrfn rfn 0 50
vlop losp 0 sin(0 0.3162 2.45g)
vlon losn 0 sin(0 -0.3162 2.45g)
rlop losp lop 25
rlon losn lon 25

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
