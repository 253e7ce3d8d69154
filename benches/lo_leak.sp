cismix LO at the RF pins with the drawn core, LO alone
.include $ROOT/build/layout/bias_merged.spice
.include $ROOT/build/layout/cmfb_ota_merged.spice
.include $ROOT/build/layout/trim_dac_merged.spice
.include $ROOT/build/layout/strongarm_merged.spice
.include $ROOT/spice/cismix.spice
.include $ROOT/benches/gain_case.inc

.control
set num_threads=1

* rf sources silent, so each rf pin sees 50 ohm to ground
alter @vrfp[sin] = [ 0 0 2.452g ]
alter @vrfn[sin] = [ 0 0 2.452g ]

save v(rfp) v(rfn)
tran 20p 600n 399n 20p
set filetype=ascii
write lo_leak.raw
.endc
.end
