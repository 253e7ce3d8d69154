trim_dac output current over every code, with and without HALF
.include $ROOT/build/layout/bias_merged.spice

xdut d5 d4 d3 d2 d1 d0 half fp fn idac vdd 0 trim_dac

* bias as the IDAC sink, fed from IREF; its other outputs have no load here,
* which leaves the IDAC mirror as it is in cismix
xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
iref 0 iref 10u
vdd vdd 0 {vdd}

* each fold node as the core presents it, 230 ohm and 1.3 pF (half the
* differential impedance of the schematic core at typical, LO at rest),
* 0.3 V below VDD, the least fold-node headroom that cismix allows the core
.param fold_headroom = 0.3
vfp foldp 0 {vdd - fold_headroom}
vfn foldn 0 {vdd - fold_headroom}
rfp fp foldp 230
rfn fn foldn 230
cfp fp foldp 1.3p
cfn fn foldn 1.3p

* code n at sweep point n, through the 50 ohm of a logic output; points 64
* to 127 repeat the 64 codes with HALF high
vcode code 0 0
.func bit(k) {floor((v(code) + 0.25) / pwr(2, k)) - 2 * floor((v(code) + 0.25) / pwr(2, k + 1))}
bd0 d0s 0 v = {vdd} * bit(0)
bd1 d1s 0 v = {vdd} * bit(1)
bd2 d2s 0 v = {vdd} * bit(2)
bd3 d3s 0 v = {vdd} * bit(3)
bd4 d4s 0 v = {vdd} * bit(4)
bd5 d5s 0 v = {vdd} * bit(5)
bhalf halfs 0 v = {vdd} * bit(6)
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
rhalf halfs half 50

.control
set num_threads=1
dc vcode 0 127 1

* differential current into the fold nodes, code by code
let output = i(vfp) - i(vfn)
let plain = output[0,63]
let half = output[64,127]
let lsb = (plain[63] - plain[0]) / 63
let steps = plain[1,63] - plain[0,62]
let steps_half = half[1,63] - half[0,62]
let step_error = vecmax(abs(steps / lsb - 1))
let step_error_half = vecmax(abs(steps_half / lsb - 1))

* HALF moves the output against the code, so a working source reads +0.5;
* the figure is the code farthest from it
let ratio = (plain - half) / lsb
let half_step_lsb = vecmax(ratio)
if 0.5 - vecmin(ratio) > vecmax(ratio) - 0.5
  let half_step_lsb = vecmin(ratio)
end
let lsb_ua = 1e6 * lsb
let step_error_lsb = step_error
if step_error_half > step_error
  let step_error_lsb = step_error_half
end
print lsb_ua step_error_lsb half_step_lsb
.endc
.end
