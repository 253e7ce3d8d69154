cismix model fit: pair and quad with the quad drains held at the fold nodes
.include blocks.spice
.include operating.spice

xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
xgm rfp rfn dp dn ibrf 0 rf_gm
xquad lop lon dp dn qp qn vlo 0 lo_quad

vdd vdd 0 {vdd}
iref 0 iref 10u

* wire estimates of the core
cdp dp 0 10f
cdn dn 0 10f
cgp xgm.gp 0 10f
cgn xgm.gn 0 10f
cglp xquad.glp 0 10f
cgln xquad.gln 0 10f
cqp qp 0 10f
cqn qn 0 10f

* quad drains at the fold-node voltage of fold.sp
vqp qp 0 {vfold}
vqn qn 0 {vfold}

* rf at -30 dBm from 2 x 50 ohm
vrfp rfsp 0 sin(0 14.14m 2.452g)
vrfn rfsn 0 sin(0 -14.14m 2.452g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* lo at 0 dBm from 2 x 25 ohm
vlop losp 0 sin(0 0.3162 2.45g)
vlon losn 0 sin(0 -0.3162 2.45g)
rlop losp lop 25
rlon losn lon 25

.control
set num_threads=1
save v(rfp) v(rfn) v(lop) v(lon) v(dp) v(dn) i(vqp) i(vqn)
tran 5p 550n 49n 10p
set filetype=ascii
write quad.raw
.endc
.end
