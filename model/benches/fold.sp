cismix model fit: fold and load with the full IF load, trim DAC and comparator
.include blocks.spice

* pair and quad set the fold nodes' operating point
xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
xgm rfp rfn dp dn ibrf 0 rf_gm
xquad lop lon dp dn fp fn vlo 0 lo_quad
xfold fp fn ifp ifn vbp vcmfb vcas cms vdd 0 fold_out
xota cms vcmref vcmfb iota vdd 0 cmfb_ota
xdac d5 d4 d3 d2 d1 d0 half fp fn idac vdd 0 trim_dac
xcmp ifp ifn 0 0 0 dec vdd 0 strongarm

vdd vdd 0 {vdd}
iref 0 iref 10u

* rf and lo sources at rest
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 25
rlon lon 0 25

* The quad is held in one LO phase at the peak gate swing, because a quad
* at rest joins FP and FN through both pair drains and shunts the load.
vglp xquad.glp vlo 0.315
vgln xquad.gln vlo -0.315

* wire estimates of the core
cdp dp 0 10f
cdn dn 0 10f
cgp xgm.gp 0 10f
cgn xgm.gn 0 10f
cglp xquad.glp 0 10f
cgln xquad.gln 0 10f
cfp fp 0 10f
cfn fn 0 10f

* differential current drawn from the fold nodes, for ac and the sweep
iqp fp 0 dc 0 ac 0.5
iqn fn 0 dc 0 ac 0.5 180
idiff fp fn dc 0

* trim code 100000, half-LSB source off
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 0

* next stage
cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k

.control
set num_threads=1
set filetype=ascii
let supply = @vdd[dc]

* operating point at code 100000
op
let vfold = (v(fp) + v(fn)) / 2
let offset = v(ifp) - v(ifn)
let fold = @m.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
let source = (v(dp) + v(dn)) / 2
echo "vfold = $&vfold"
echo "fold_a = $&fold"
echo "vsource = $&source"
echo "offset_32_v = $&offset"

* half-LSB source on at code 100000
alter vhalf dc = $&supply
op
let offset = v(ifp) - v(ifn)
echo "offset_half_v = $&offset"
alter vhalf dc = 0

* code 0
alter vd5 dc = 0
op
let offset = v(ifp) - v(ifn)
echo "offset_0_v = $&offset"

* code 63
alter vd5 dc = $&supply
alter vd4 dc = $&supply
alter vd3 dc = $&supply
alter vd2 dc = $&supply
alter vd1 dc = $&supply
alter vd0 dc = $&supply
op
let offset = v(ifp) - v(ifn)
echo "offset_63_v = $&offset"

* back to code 100000 for the load
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0

* transimpedance well below and at the IF
ac lin 1 10k 10k
let z = v(ifp) - v(ifn)
let magnitude = mag(z)
let phase = ph(z)
echo "z_low_ohm = $&magnitude"
echo "phase_low_rad = $&phase"
ac lin 1 2meg 2meg
let z = v(ifp) - v(ifn)
let magnitude = mag(z)
let phase = ph(z)
echo "z_if_ohm = $&magnitude"
echo "phase_if_rad = $&phase"

* differential current drawn from the fold nodes, 2 x idiff
save v(ifp) v(ifn) @m.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
dc idiff 0 400u 5u
write fold.raw
.endc
.end
