* the noise case: the mixer leaves with their wire estimates, sources and next stage

xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
xgm rfp rfn dp dn ibrf 0 rf_gm
xquad lop lon dp dn qp qn vlo 0 lo_quad
xfold fp fn ifp ifn vbp vcmfb vcas cms vdd 0 fold_out
xota cms vcmref vcmfb iota vdd 0 cmfb_ota

vdd vdd 0 {vdd}
iref 0 iref 10u

* rf from 2 x 50 ohm, silent, and lo at 0 dBm from 2 x 25 ohm
vrfp rfsp 0 dc 0 ac 0
vrfn rfsn 0 dc 0 ac 0
rrfp rfsp rfp 50
rrfn rfsn rfn 50
vlop losp 0 dc 0 ac 0 sin(0 0.3162 2.45g)
vlon losn 0 dc 0 ac 0 sin(0 -0.3162 2.45g)
rlop losp lop 25
rlon losn lon 25

* quad drain currents into the fold nodes, as voltages for .noise
vqp qp fp 0
vqn qn fn 0
hqp sp 0 vqp 1
hqn sn 0 vqn 1

* The quad gates are tied to VLO +/- 0.315 V (the LO peak) through 1 mohm to
* hold one phase, and through 1 Gohm to leave the quad at rest at its crossing.
vglp holdp vlo 0.315
vgln holdn vlo -0.315
rglp holdp xquad.glp 1g
rgln holdn xquad.gln 1g

* differential current drawn from the fold nodes, for the IF transimpedance
iqp fp 0 dc 0 ac 0
iqn fn 0 dc 0 ac 0

* wire estimates of the core
cdp dp 0 10f
cdn dn 0 10f
cgp xgm.gp 0 10f
cgn xgm.gn 0 10f
cglp xquad.glp 0 10f
cgln xquad.gln 0 10f
cfp fp 0 10f
cfn fn 0 10f

* next stage
cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k
