cismix output common-mode loop gain

* the blocks of cismix, with the loop opened at the OTA output
xcore rfp rfn lop lon ifp ifn fp fn ibrf vlo vbp vcmfb vcas cms vdd 0 mixer_core
xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
xota cms vcmref otaout iota vdd 0 cmfb_ota
xdac vdd 0 0 0 0 0 0 fp fn idac vdd 0 trim_dac
xcmp ifp ifn 0 0 0 dec vdd 0 strongarm

vdd vdd 0 {vdd}
iref 0 iref 10u

* dc closed through the inductor, ac driven through the capacitor
lbreak otaout vcmfb 1g
cbreak vcmfb inject 1
vinject inject 0 dc 0 ac 1

rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 25
rlon lon 0 25

cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k

.control
set num_threads=1
ac dec 40 10k 10g
let loop = -v(otaout) / v(vcmfb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
print phase_margin_deg
.endc
.end
