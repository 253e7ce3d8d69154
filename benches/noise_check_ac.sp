cismix noise cross-check: transfers of the checked path with the quad held in one LO phase
.include blocks.spice
.include noise_case.inc
.include check.spice

* stands for the drain noise of M1 on the quad source node
icheck dp 0 dc 0 ac 0 trrandom(2 {check_step} 0 {check_sigma} 0)

.control
set num_threads=1
alter rglp = 1m
alter rgln = 1m

* from the check source into the quad drains at both sidebands
alter @icheck[acmag] = 1
ac lin 1 2.448g 2.448g
let h = mag(v(sp) - v(sn))
echo "h_lower = $&h"
ac lin 1 2.452g 2.452g
let h = mag(v(sp) - v(sn))
echo "h_upper = $&h"
alter @icheck[acmag] = 0

* IF transimpedance over the measured band
alter @iqp[acmag] = 0.5
alter @iqn[acmag] = 0.5
alter @iqn[acphase] = 180
ac lin 241 0 12meg
let z_if = mag(v(ifp) - v(ifn))
wrdata transimpedance.txt z_if
.endc
.end
