cismix input match at 2.45 GHz
.include $ROOT/spice/cismix.spice

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

vdd vdd 0 {vdd}
iref 0 iref 10u

* 1 V differential emf from 2 x 50 ohm
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* lo at rest
vlop losp 0 0
vlon losn 0 0
rlop losp lop 25
rlon losn lon 25

vclk clks 0 0
rclk clks clk 50
vrst rsts 0 0
rrst rsts rst_n 50

cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let reflection = 2 * (v(rfp) - v(rfn)) - 1
let s11_db = db(reflection)
print s11_db
.endc
.end
