cismix common-mode loop range with four sigma of common-mode current
.include $ROOT/spice/cismix.spice

* the gain case, the lo starting from rest at time zero
.include $ROOT/benches/gain_case.inc

* four sigma of the common-mode current of the mismatch run (make
* cm-current) into each output; a positive current stands for a die whose
* fold sources give more than their share, so the CMFB part must give less
iinjp 0 ifp 0
iinjn 0 ifn 0

.control
set num_threads=1
save v(ifp) v(ifn) v(vdd) v(xdut.vcmref) v(xdut.vcmfb) v(xdut.xcore.scp) v(xdut.xcore.scn)
set errors = ( )
set lows = ( )
set drops = ( )
set sigma = 17e-6

* rf sources silent, so each rf pin sees 50 ohm to ground
alter @vrfp[sin] = [ 0 0 2.452g ]
alter @vrfn[sin] = [ 0 0 2.452g ]

foreach sign 1 -1
  alter iinjp dc = {$sign * 4 * $sigma}
  alter iinjn dc = {$sign * 4 * $sigma}

  * lo at rest
  op
  let error_mv = 1000 * ((v(ifp) + v(ifn)) / 2 - v(xdut.vcmref))
  let low_v = v(xdut.vcmfb)
  let drop_p_mv = 1000 * (v(vdd) - v(xdut.xcore.scp))
  let drop_n_mv = 1000 * (v(vdd) - v(xdut.xcore.scn))
  echo "rest $sign: cm_error_mv $&error_mv vcmfb_v $&low_v cmfb_drop_mv $&drop_p_mv $&drop_n_mv"
  set errors = ( $errors $&error_mv )
  set lows = ( $lows $&low_v )
  set drops = ( $drops $&drop_p_mv $&drop_n_mv )

  * lo running, read over the last 100 ns, which hold whole lo periods
  tran 5p 500n 0 20p
  let common_mode = (v(ifp) + v(ifn)) / 2
  meas tran cm_avg avg common_mode from=400n to=499.8n
  meas tran ref_avg avg v(xdut.vcmref) from=400n to=499.8n
  meas tran vcmfb_low min v(xdut.vcmfb) from=400n to=499.8n
  meas tran scp_high max v(xdut.xcore.scp) from=400n to=499.8n
  meas tran scn_high max v(xdut.xcore.scn) from=400n to=499.8n
  let error_mv = 1000 * (cm_avg - ref_avg)
  let drop_p_mv = 1000 * (v(vdd)[0] - scp_high)
  let drop_n_mv = 1000 * (v(vdd)[0] - scn_high)
  echo "running $sign: cm_error_mv $&error_mv vcmfb_v $&vcmfb_low cmfb_drop_mv $&drop_p_mv $&drop_n_mv"
  set errors = ( $errors $&error_mv )
  set lows = ( $lows $&vcmfb_low )
  set drops = ( $drops $&drop_p_mv $&drop_n_mv )
end

* worst of the four cases; compose would read a list with negative
* numbers as one difference
set worst_error = 0
foreach value $errors
  let magnitude = abs($value)
  if magnitude > $worst_error
    set worst_error = "$&magnitude"
  end
end
set least_low = 1e9
foreach value $lows
  if $value < $least_low
    set least_low = $value
  end
end
set least_drop = 1e9
foreach value $drops
  if $value < $least_drop
    set least_drop = $value
  end
end
let range_cm_error_mv = $worst_error
let range_vcmfb_low_v = $least_low
let range_cmfb_drop_mv = $least_drop
print range_cm_error_mv range_vcmfb_low_v range_cmfb_drop_mv
.endc
.end
