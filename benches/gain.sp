cismix conversion gain and supply power
.include $ROOT/spice/cismix.spice
.include $ROOT/benches/gain_case.inc

.control
set num_threads=1
save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) v(vdd) i(vdd) v(xdut.vcmfb)
save v(xdut.fp) v(xdut.fn)
tran 5p 1u 499n 10p
meas tran supply_a avg i(vdd) from=500n to=1u
let power_mw = -1000 * supply_a * v(vdd)[0]
echo "power_mw = $&power_mw"

* common-mode OTA output with the LO running
meas tran ota_lowest min v(xdut.vcmfb) from=500n to=1u
meas tran ota_highest max v(xdut.vcmfb) from=500n to=1u
let ota_low_margin_v = ota_lowest
let ota_high_margin_v = v(vdd)[0] - ota_highest
print ota_low_margin_v
print ota_high_margin_v
set filetype=ascii
write gain.raw
.endc
.end
