cismix common-mode loop after the LO starts from rest
.include $ROOT/spice/cismix.spice

.param settle_bound_mv=20
.csparam bound_mv={settle_bound_mv}

* the gain case, whose lo sources are zero at the operating point and start
* at time zero
.include $ROOT/benches/gain_case.inc

.control
set num_threads=1

* rf sources silent, so each rf pin sees 50 ohm to ground
alter @vrfp[sin] = [ 0 0 2.452g ]
alter @vrfn[sin] = [ 0 0 2.452g ]

save v(ifp) v(ifn) v(vdd) v(xdut.vcmref) v(xdut.vcmfb) v(xdut.xcore.scp) v(xdut.xcore.scn)
tran 10p 1.5u 0 20p

* the post step reads the bound from the raw file
let settle_bound_mv = bound_mv + 0 * time
set filetype=ascii
write lo_start.raw v(ifp) v(ifn) v(vdd) v(xdut.vcmref) v(xdut.vcmfb) v(xdut.xcore.scp) v(xdut.xcore.scn) settle_bound_mv
.endc
.end
