cmfb_ota tail range beside the tail device's margin

.include $ROOT/build/runs/cmfb_ota_units.spice
.param units=9
.include $ROOT/benches/cmfb_ota_case.inc

.control
set num_threads=1
save i(vdd_ota) @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
dc vshift 0 0.6 0.001
let tail_ratio = i(vdd_ota) / i(vdd_ota)[0]
let margin = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
meas dc tail_margin_v find margin at=0
meas dc tail_range_v when tail_ratio=0.95 fall=1
meas dc shift_50_v when margin=0.05 fall=1
meas dc ratio_at_50 find tail_ratio at=$&shift_50_v

* the range that the same die reads with its reference lowered until the
* margin is 50 mV, its tail current there being the one to hold within 5 %
let edge_ratio = 0.95 * ratio_at_50
meas dc edge_v when tail_ratio=$&edge_ratio fall=1
let tail_margin_mv = 1000 * tail_margin_v
let tail_range_mv = 1000 * tail_range_v
let range_at_50_mv = 1000 * (edge_v - shift_50_v)
print tail_margin_mv tail_range_mv range_at_50_mv
.endc
.end
