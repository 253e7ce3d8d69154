cismix trim DAC branch currents
.include $ROOT/build/layout/mixer_core_merged.spice
.include $ROOT/build/layout/bias_merged.spice
.include $ROOT/build/layout/cmfb_ota_merged.spice

* trim_dac with an ammeter on each dc port, its neighbours as in cismix
xdac d5 d4 d3 d2 d1 d0 half fp_dac fn_dac idac_dac vdd_dac vss_dac trim_dac
vvdd vdd vdd_dac 0
vvss vss_dac 0 0
vfp fp_dac fp 0
vfn fn_dac fn 0
vidac idac_dac idac 0

xcore rfp rfn lop lon ifp ifn fp fn ibrf vlo vbp vcmfb vcas cms vdd 0 mixer_core
xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
xota cms vcmref vcmfb iota vdd 0 cmfb_ota

vsupply vdd 0 {vdd}
iref 0 iref 10u

rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 25
rlon lon 0 25
rif ifp ifn 50k

* code 111111 with HALF low, then bit 5 alone and bit 0 alone
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}
vhalf half 0 0

.control
set num_threads=1
op
let high = v(vdd)
set high = "$&high"
alter vd4 0
alter vd3 0
alter vd2 0
alter vd1 0
alter vd0 0
op
alter vd5 0
alter vd0 $high
op

* branches of the current table, in mA
let vdd_rail = 1000 * op1.vvdd#branch
let vss_rail = 1000 * op1.vvss#branch
let diode = 1000 * op1.vidac#branch
let bit = 1000 * op2.vfp#branch
let unit = 1000 * op3.vfp#branch
set filetype=ascii
write currents.raw vdd_rail vss_rail diode bit unit
.endc
.end
