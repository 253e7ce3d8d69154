cismix trim DAC step at the IF outputs

* the output path with the full next stage
xcore_a rfp_a rfn_a lop_a lon_a ifp_a ifn_a fp_a fn_a ibrf_a vlo_a vbp_a vcmfb_a vcas_a cms_a vdd 0 mixer_core
xbias_a iref_a ibrf_a vbp_a vcas_a vlo_a vcmref_a iota_a idac_a vdd 0 bias
xota_a cms_a vcmref_a vcmfb_a iota_a vdd 0 cmfb_ota
xdac_a d5 d4 0 0 0 d0 half fp_a fn_a idac_a vdd 0 trim_dac
iref_a 0 iref_a 10u
cifp_a ifp_a 0 2p
cifn_a ifn_a 0 2p
cif_a ifp_a ifn_a 2p
rif_a ifp_a ifn_a 50k

vdd vdd 0 {vdd}

* LO running and RF silent, as in the search. An LO at rest turns on all four
* quad devices, which join FP and FN and lower the load by about a fifth.
vlop losp 0 sin(0 0.3162 2.45g)
vlon losn 0 sin(0 -0.3162 2.45g)
rlop_a losp lop_a 25
rlon_a losn lon_a 25
rrfp_a rfp_a 0 50
rrfn_a rfn_a 0 50

* code 100000 to 110000 at 100 ns, with the edges of the logic's drivers
vd5 d5s 0 {vdd}
vd4 d4s 0 pulse(0 {vdd} 100n 200p 200p 1 2)
rd5 d5s d5 50
rd4 d4s d4 50

* then HALF at 450 ns and bit 0 at 750 ns, each read after 250 ns to settle
vhalf halfs 0 pulse(0 {vdd} 450n 200p 200p 1 2)
vd0 d0s 0 pulse(0 {vdd} 750n 200p 200p 1 2)
rhalf halfs half 50
rd0 d0s d0 50

.control
set num_threads=1
save v(ifp_a) v(ifn_a)
tran 10p 1050n 0 10p
let step_a = v(ifp_a) - v(ifn_a)

* each reading is the mean over 2 ns, about five LO periods, so the LO ripple drops out
meas tran start_a avg step_a from=98n to=100n
meas tran after40_a avg step_a from=139n to=141n
meas tran after140_a avg step_a from=239n to=241n
meas tran final_a avg step_a from=398n to=400n
meas tran code_a avg step_a from=400n to=450n
meas tran half_a avg step_a from=700n to=750n
meas tran lsb_a avg step_a from=1000n to=1050n
let step_mv = 1000 * (final_a - start_a)
let residual_40ns_mv = 1000 * (final_a - after40_a)
let residual_140ns_mv = 1000 * (final_a - after140_a)
let half_step_mv = 1000 * (half_a - code_a)
let lsb_step_mv = 1000 * (lsb_a - half_a)
* HALF moves the output against the code, so a correct source reads +0.5
let half_step_lsb = -half_step_mv / lsb_step_mv
print step_mv
print residual_40ns_mv
print residual_140ns_mv
print half_step_mv
print lsb_step_mv
print half_step_lsb
.endc
.end
