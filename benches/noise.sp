cismix noise estimate: schematic core with its wire estimates, quad at rest and held in one LO phase
.include blocks.spice
.include noise_case.inc

xdac d5 d4 d3 d2 d1 d0 half fp fn idac vdd 0 trim_dac
xcmp ifp ifn 0 0 0 dec vdd 0 strongarm

* trim code 100000, half-LSB source off
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 0

* KLU breaks .noise, so the sparse solver is asked for by name
.options sparse

.control
set num_threads=1
set filetype=ascii

* quad at rest: switch current, gm and noise at the crossing
op
let switch_a = -(i(vqp) + i(vqn)) / 2
let gm_sum = @m.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_sum = gm_sum + @m.xquad.xm5.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xquad.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
let crossing_gm = gm_sum / 4
echo "switch_a = $&switch_a"
echo "crossing_gm_s = $&crossing_gm"

* lo at the quad gates, 0 dBm from 50 ohm
alter @vlop[acmag] = 0.3162
alter @vlon[acmag] = 0.3162
alter @vlon[acphase] = 180
ac lin 1 2.45g 2.45g
let lo_gate = mag(v(xquad.glp) - v(xquad.gln))
echo "lo_gate_v = $&lo_gate"
alter @vlop[acmag] = 0
alter @vlon[acmag] = 0

noise v(sp,sn) vrfp lin 1 2meg 2meg 1
write noise_crossing.raw

* quad held in one phase
alter rglp = 1m
alter rgln = 1m
op
let vfold = (v(fp) + v(fn)) / 2
echo "vfold_v = $&vfold"

alter @iqp[acmag] = 0.5
alter @iqn[acmag] = 0.5
alter @iqn[acphase] = 180
ac lin 1 2meg 2meg
let z_if = mag(v(ifp) - v(ifn))
echo "z_if_ohm = $&z_if"
alter @iqp[acmag] = 0
alter @iqn[acmag] = 0

alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 1 2.452g 2.452g
let gm_rf = mag(v(sp) - v(sn)) / mag(v(rfp) - v(rfn))
echo "gm_rf_s = $&gm_rf"
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0

noise v(ifp,ifn) vrfp lin 1 2meg 2meg 1
write noise_if.raw
noise v(sp,sn) vrfp lin 1 2.448g 2.448g 1
write noise_lower.raw
noise v(sp,sn) vrfp lin 1 2.452g 2.452g 1
write noise_upper.raw
.endc
.end
