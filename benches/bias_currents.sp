cismix bias currents against IREF
.include $ROOT/build/layout/mixer_core_merged.spice
.include $ROOT/build/layout/cmfb_ota_merged.spice
.include $ROOT/build/layout/trim_dac_merged.spice

* bias with an ammeter on each current port, its neighbours as in cismix
xbias iref ibrf_bias vbp vcas vlo vcmref iota_bias idac_bias vdd_bias vss_bias bias
vvdd vdd vdd_bias 0
vvss vss_bias 0 0
vibrf ibrf_bias ibrf_core 0
viota iota_bias iota 0
vidac idac idac_bias 0

xcore rfp rfn lop lon ifp ifn fp fn ibrf_core vlo vbp vcmfb vcas cms vdd 0 mixer_core
xota cms vcmref vcmfb iota vdd 0 cmfb_ota
xdac vdd 0 0 0 0 0 0 fp fn idac vdd 0 trim_dac

vsupply vdd 0 {vdd}
iref 0 iref 10u

rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 25
rlon lon 0 25
rif ifp ifn 50k

.control
set num_threads=1
op

* each port against its design ratio to IREF: 2 x 26 fold units, one OTA unit and half a DAC unit
let ibrf_per_iref = i(vibrf) / 10u
let iota_per_iref = i(viota) / 10u
let idac_per_iref = i(vidac) / 10u
let ibrf_error_pct = 100 * (ibrf_per_iref / 52 - 1)
let iota_error_pct = 100 * (iota_per_iref - 1)
let idac_error_pct = 100 * (idac_per_iref / 0.5 - 1)
let mirror_error_pct = max(abs(ibrf_error_pct), max(abs(iota_error_pct), abs(idac_error_pct)))
let vbp_v = v(vbp)
let vcas_v = v(vcas)
let vlo_v = v(vlo)
let vcmref_share = v(vcmref) / v(vdd)
print ibrf_per_iref iota_per_iref idac_per_iref ibrf_error_pct iota_error_pct idac_error_pct mirror_error_pct
print vbp_v vcas_v vlo_v vcmref_share

* branches of the current table, in mA
let ibrf = 1000 * i(vibrf)
let vdd_rail = 1000 * i(vvdd)
let vss_rail = 1000 * i(vvss)
set filetype=ascii
write currents.raw ibrf vdd_rail vss_rail
.endc
.end
