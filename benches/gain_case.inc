* the gain case: cismix with its sources and next stage

xdut rfp rfn lop lon ifp ifn iref clk rst_n done trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cismix

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 10u

* rf at -30 dBm from 2 x 50 ohm
vrfp rfsp 0 sin(0 14.14m 2.452g)
vrfn rfsn 0 sin(0 -14.14m 2.452g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* lo at 0 dBm from 2 x 25 ohm
vlop losp 0 sin(0 0.3162 2.45g)
vlon losn 0 sin(0 -0.3162 2.45g)
rlop losp lop 25
rlon losn lon 25

* logic held in reset
vclk clks 0 0
rclk clks clk 50
vrst rsts 0 0
rrst rsts rst_n 50

* next stage
cifp ifp 0 2p
cifn ifn 0 2p
cif ifp ifn 2p
rif ifp ifn 50k
