cismix start-up from a supply ramp
.include $ROOT/spice/cismix.spice

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

* supply and reference ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u 10u)

rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 25
rlon lon 0 25

vclk clks 0 0
rclk clks clk 50
vrst rsts 0 0
rrst rsts rst_n 50

* common-mode step after the reading, to look for ringing
istepp 0 ifp pulse(0 10u 3.2u 1n 1n 1 2)
istepn 0 ifn pulse(0 10u 3.2u 1n 1n 1 2)

cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k

.control
set num_threads=1
save v(ifp) v(ifn) v(vdd) v(xdut.vcmref) v(xdut.vcmfb)
tran 1n 4u
let common_mode = (v(ifp) + v(ifn)) / 2
meas tran output_cm find common_mode at=3u
meas tran reference find v(xdut.vcmref) at=3u
meas tran ota_out find v(xdut.vcmfb) at=3u
meas tran supply find v(vdd) at=3u
let vcm_error_mv = 1000 * abs(output_cm - reference)
let ota_low_margin_v = ota_out
let ota_high_margin_v = supply - ota_out
print vcm_error_mv
print ota_low_margin_v
print ota_high_margin_v

meas tran settled find common_mode at=3.19u
meas tran peak max common_mode from=3.2u to=4u
meas tran peak_time max_at common_mode from=3.2u to=4u
meas tran trough min common_mode from=$&peak_time to=4u
meas tran final find common_mode at=4u
let cm_step_peak_mv = 1000 * (peak - settled)
let cm_step_ringing_pct = 100 * (final - trough) / (peak - settled)
print cm_step_peak_mv
print cm_step_ringing_pct
.endc
.end
