cismix model fit: the transistor gain case on the schematic core
.include blocks.spice
.include mixer.spice
.include operating.spice

* wire estimates of the core
cdp xdut.xcore.dp 0 10f
cdn xdut.xcore.dn 0 10f
cgp xdut.xcore.xgm.gp 0 10f
cgn xdut.xcore.xgm.gn 0 10f
cglp xdut.xcore.xquad.glp 0 10f
cgln xdut.xcore.xquad.gln 0 10f
cfp xdut.fp 0 10f
cfn xdut.fn 0 10f

.control
set num_threads=1
save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) v(vdd) i(vdd)

* source amplitude of each side, from rf_emf of operating.spice
let rf_negative = -rf_emf
alter @vrfp[sin] = [ 0 $&rf_emf 2.452g ]
alter @vrfn[sin] = [ 0 $&rf_negative 2.452g ]
tran 5p 1u 499n 10p
set filetype=ascii
write gain.raw
.endc
.end
