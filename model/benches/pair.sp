cismix model fit: pair alone, drains at the quad source node
.include blocks.spice
.include operating.spice

xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
xgm rfp rfn dp dn ibrf 0 rf_gm

vdd vdd 0 {vdd}
iref 0 iref 10u

* wire estimates of the core
cgp xgm.gp 0 10f
cgn xgm.gn 0 10f

* drains at the mean quad source voltage of quad.sp
vdp dp 0 {vsource}
vdn dn 0 {vsource}

* rf from 2 x 50 ohm, amplitude set below
vrfp rfsp 0 sin(0 14.14m 2.452g)
vrfn rfsn 0 sin(0 -14.14m 2.452g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* -30, -20 and -15 dBm into matched pins
.control
set num_threads=1
set filetype=ascii
save v(rfp) v(rfn) i(vdp) i(vdn)
alter @vrfp[sin] = [ 0 14.14m 2.452g ]
alter @vrfn[sin] = [ 0 -14.14m 2.452g ]
tran 2p 30.4n 9.9n 2p
write pair0.raw
alter @vrfp[sin] = [ 0 44.72m 2.452g ]
alter @vrfn[sin] = [ 0 -44.72m 2.452g ]
tran 2p 30.4n 9.9n 2p
write pair1.raw
alter @vrfp[sin] = [ 0 79.53m 2.452g ]
alter @vrfn[sin] = [ 0 -79.53m 2.452g ]
tran 2p 30.4n 9.9n 2p
write pair2.raw
.endc
.end
