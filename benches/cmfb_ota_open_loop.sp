cmfb_ota open-loop gain, unity-gain frequency and tail range

.include $ROOT/benches/cmfb_ota_case.inc

.control
set num_threads=1
op
let tail_ua = -1e6 * i(vdd_ota)
let out_v = v(out)
print tail_ua out_v

* branches of the current table, in mA
let iota = 1000 * i(viota)
let vdd_rail = -1000 * i(vdd_ota)
let vss_rail = 1000 * i(vss_ota)
set filetype=ascii
write currents.raw iota vdd_rail vss_rail

ac dec 20 1 100meg
let gain_db = db(v(out) / (v(vcm) - v(vref)))
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
let unity_mhz = unity_hz / 1e6
print dc_gain_db unity_mhz

* both inputs lowered from the reference until the tail current is 5 % down
dc vshift 0 0.5 0.001
let tail_ratio = i(vdd_ota) / i(vdd_ota)[0]
meas dc tail_range_v when tail_ratio=0.95 fall=1
let tail_range_mv = 1000 * tail_range_v
print tail_range_mv
.endc
.end
