cmfb_ota open-loop unity-gain frequency against the compensation units

.include $ROOT/build/runs/cmfb_ota_units.spice
.param units=9
.include $ROOT/benches/cmfb_ota_case.inc

.control
set num_threads=1
op
ac dec 20 1 100meg
let gain_db = db(v(out) / (v(vcm) - v(vref)))
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
let unity_mhz = unity_hz / 1e6
print dc_gain_db unity_mhz
.endc
.end
