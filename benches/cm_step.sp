cismix output common-mode step with the LO running
.include $ROOT/spice/cismix.spice
.include $ROOT/benches/gain_case.inc

* common-mode step once the loop has settled with the LO on
istepp 0 ifp pulse(0 10u 500n 1n 1n 1 2)
istepn 0 ifn pulse(0 10u 500n 1n 1n 1 2)

.control
set num_threads=1
save v(ifp) v(ifn) v(vdd) v(xdut.vcmref) v(xdut.vcmfb)
tran 5p 1u 0 10p
let common_mode = (v(ifp) + v(ifn)) / 2

* loop state just before the step, averaged over whole LO periods
meas tran output_cm avg common_mode from=400n to=499.8n
meas tran reference avg v(xdut.vcmref) from=400n to=499.8n
meas tran ota_out avg v(xdut.vcmfb) from=400n to=499.8n
meas tran drift avg common_mode from=300n to=399.8n
let vcm_error_mv = 1000 * abs(output_cm - reference)
let vcm_drift_mv = 1000 * (output_cm - drift)
print vcm_error_mv
print vcm_drift_mv

meas tran peak max common_mode from=500n to=1u
meas tran peak_time max_at common_mode from=500n to=1u
meas tran trough min common_mode from=$&peak_time to=1u
meas tran final avg common_mode from=900n to=999.8n
let cm_step_peak_mv = 1000 * (peak - output_cm)
let cm_step_undershoot_pct = 100 * (final - trough) / (peak - output_cm)
let cm_step_residual_mv = 1000 * (final - output_cm)
print cm_step_peak_mv
print cm_step_undershoot_pct
print cm_step_residual_mv
.endc
.end
