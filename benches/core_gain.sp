cismix conversion gain with the drawn core
.include $ROOT/build/layout/bias_merged.spice
.include $ROOT/build/layout/cmfb_ota_merged.spice
.include $ROOT/build/layout/trim_dac_merged.spice
.include $ROOT/build/layout/strongarm_merged.spice
.include $ROOT/spice/cismix.spice
.include $ROOT/benches/gain_case.inc

.control
set num_threads=1
save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) v(vdd) i(vdd)
save v(xdut.fp) v(xdut.fn)
tran 5p 1u 499n 10p
meas tran supply_a avg i(vdd) from=500n to=1u
let power_mw = -1000 * supply_a * v(vdd)[0]
echo "power_mw = $&power_mw"
set filetype=ascii
write gain.raw
.endc
.end
