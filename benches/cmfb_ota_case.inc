* cmfb_ota between its neighbours: bias feeds IOTA and the reference, the
* core's sense resistors feed VCM and the core's CMFB devices load OUT

.include $ROOT/build/layout/bias_merged.spice

xdut vcm vref out iota_ota vdd_ota vss_ota cmfb_ota
vdd_ota vdd_ota 0 {vdd}
vss_ota vss_ota 0 0

* bias, with IBRF and IDAC at rest; vshift lowers the reference
xbias iref ibrf vbp vcas vlo vcmref iota_bias idac vdd 0 bias
vdd vdd 0 {vdd}
iref 0 iref 10u
vibrf ibrf 0 0
vidac idac 0 0
viota iota_bias iota_ota 0
vshift vcmref vref 0

* the sense resistors from IFP and IFN, both at the reference plus hold
bsense sense 0 v = v(vref) + v(hold)
vac sense sense_ac dc 0 ac 1
xr5 vcm sense_ac 0 sky130_fd_pr__res_high_po w=0.35 l=100
xr6 vcm sense_ac 0 sky130_fd_pr__res_high_po w=0.35 l=100

* M11 and M12 of the core with their degeneration, drains at a fold-node
* level, and the 25 fF of VCMFB wiring in the core's extraction
xm11 fold out scp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=96 nf=6
+ ad=13.92 as=18.56 pd=97.74 ps=130.32
xm12 fold out scn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=96 nf=6
+ ad=13.92 as=18.56 pd=97.74 ps=130.32
xr1 scp vdd 0 sky130_fd_pr__res_high_po w=1.41 l=4
xr2 scn vdd 0 sky130_fd_pr__res_high_po w=1.41 l=4
vfold fold 0 {vdd - 0.5}
cwire out 0 25f

* holds OUT at ND through the inputs at dc, and is open above a millihertz
bservo servo 0 v = 100 * (v(xdut.nd) - v(out))
lservo servo hold 1g
chold hold 0 1
