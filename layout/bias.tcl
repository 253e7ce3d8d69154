# dc current of each branch in mA at the fast corner and 85 C, about a tenth
# above the figures of `signoff sim signoff/bias.toml currents --corner fast`.
# Every mirror branch inside the block ends in VSS, so its wiring is sized for
# the whole VSS current.
array set current {
    ibrf 0.59
    vdd_rail 0.69
    vss_rail 0.12
}

source [file join [file dirname [info script]] draw.tcl]
begin_block bias

set left -80.0
set right 80.0
set bottom -33.0
set top 48.0

# nmos mirrors M1 to M5 on IREF, two-finger units in one row that reads the
# same from both ends, with a dummy finger at each end

set mirror_y 0.0
set half {M4 M5 M1 M4 M5 M2}
set slots [concat $half M3 [lreverse $half]]
set drains {M1 IREF M2 PM M3 IDAC M4 VBP M5 VCAS}
set nodes {VSS VSS}
foreach slot $slots {
    lappend nodes [dict get $drains $slot] VSS
}
lappend nodes VSS
fingers mirror xmirror sky130_fd_pr__nfet_01v8 4 1.5 0 $mirror_y $nodes [list = {*}[lrepeat 26 IREF] =]
strip_tracks mirror [list VBP {1.5 0.28} IREF {0.9 0.28} VSS {0.3 0.4} PM {-0.3 0.28} \
    VCAS {-0.9 0.28} IDAC {-1.5 0.28}]
gate_tracks mirror $mirror_y IREF IREF
set mirror_ring 26.4
ring -$mirror_ring -3.4 $mirror_ring 3.4 p
foreach side {-1 1} {
    set x [expr {$side * $mirror_ring}]
    hwire metal2 [expr {$side * 25.0}] $x 0.3 0.4
    stack $x 0.3 1 2 vss_rail v
}

# pmos mirrors M6 M8 M9 on PM

set pm_y 14.0
set pm_x -10.0
set slots {M9 M9 M6 M8 M9 M8 M6 M9 M9}
set drains {M6 PM M8 IOTA M9 VLO}
set nodes {VDD VDD}
foreach slot $slots {
    lappend nodes [dict get $drains $slot] VDD
}
lappend nodes VDD
fingers pm xpm sky130_fd_pr__pfet_01v8 2 1 $pm_x $pm_y $nodes [list = {*}[lrepeat 18 PM] =]
strip_tracks pm [list VLO [list [+ $pm_y 0.78] 0.28] VDD [list [+ $pm_y 0.22] 0.44] \
    PM [list [- $pm_y 0.3] 0.28] IOTA [list [- $pm_y 0.8] 0.28]]
gate_tracks pm $pm_y PM PM
set pm_ring {-24.4 4.4}
ring {*}[lindex $pm_ring 0] [- $pm_y 2.3] {*}[lindex $pm_ring 1] [+ $pm_y 2.3] n
rect nwell -24.665 [- $pm_y 2.565] 4.665 [+ $pm_y 2.565]
foreach x $pm_ring {
    hwire metal2 [- $x 0.2] [+ $x 0.2] [+ $pm_y 0.22] 0.44
    lassign $track(pm,VDD) x1 x2 y
    hwire metal2 [min $x $x1] [max $x $x2] $y 0.44
    stack $x $y 1 2
}

# VBP diode M10 beside the 26 fingers of M7 that it copies, dummy fingers at
# both ends

set vbp_y 34.0
set m7_x 4.0
set m10_x [expr {$m7_x - 30 * [pitch 1] / 2.0 - 0.6}]
set nodes {VDD VDD}
for {set k 0} {$k < 13} {incr k} {
    lappend nodes IBRF VDD
}
lappend nodes VDD
fingers vbp xm7 sky130_fd_pr__pfet_01v8 16 1 $m7_x $vbp_y $nodes [list = {*}[lrepeat 26 VBP] =]
fingers vbp xm10 sky130_fd_pr__pfet_01v8 16 1 $m10_x $vbp_y {VDD VDD VBP} {= VBP}
strip_tracks vbp [list VDD/top [list [+ $vbp_y 5.5] 1.5] IBRF [list [+ $vbp_y 1.0] 0.6] \
    VBP [list [- $vbp_y 1.0] 0.28] VDD [list [- $vbp_y 5.5] 1.5]]
gate_tracks vbp $vbp_y VBP VBP
set vbp_ring {-19.6 23.4}
ring {*}[lindex $vbp_ring 0] [- $vbp_y 9.6] {*}[lindex $vbp_ring 1] [+ $vbp_y 9.6] n
foreach key {VDD/top VDD} {
    lassign $track(vbp,$key) x1 x2 y
    foreach x $vbp_ring {
        hwire metal2 [min $x $x1] [max $x $x2] $y 1.5
        stack $x $y 1 2 vdd_rail v
    }
}
rect nwell -19.865 [- $vbp_y 9.865] 23.665 [+ $vbp_y 9.865]

# cascode replica M11 over R1, and the quad replica M12 over R2

set cas_x 14.0
fingers cas xm11 sky130_fd_pr__pfet_01v8_lvt 6 0.35 $cas_x $pm_y \
    {CASTOP VCAS CASTOP VCAS CASTOP} [lrepeat 4 VCAS]
strip_tracks cas [list VCAS [list [+ $pm_y 1.0] 0.28] CASTOP [list [- $pm_y 1.0] 0.28]]
gate_tracks cas $pm_y VCAS VCAS
ring 10.6 [- $pm_y 4.2] 17.4 [+ $pm_y 4.2] n
rect nwell 10.335 [- $pm_y 4.465] 17.665 [+ $pm_y 4.465]

set lo_x 34.0
fingers lo xm12 sky130_fd_pr__nfet_01v8_lvt 2 0.15 $lo_x $mirror_y {VLO LOREF} VLO
strip_tracks lo [list VLO [list [+ $mirror_y 0.6] 0.28] LOREF [list [- $mirror_y 0.6] 0.28]]
gate_tracks lo $mirror_y VLO VLO
ring 31.4 -3.4 36.6 3.4 p

# the n rings joined in metal1 to the VBP ring

foreach x {0.0 12.0} low [list [+ $pm_y 2.3] [+ $pm_y 4.2]] {
    vwire metal1 $x $low [- $vbp_y 9.6] 0.4
}

# VCM reference divider R3 over R4 between two dummies, VCMREF at the right
# end of both

set divider_y -12.0
resistor xr3r4 0p35 0 $divider_y 90 150 4
set divider_across [lindex [res_ring 0.35 150 4] 0]
res_dummies 0 $divider_y 0.35 150 4 0.25
lassign [res_stack 0 $divider_y 90 0.35 150 4 1 1 1] x high
lassign [res_stack 0 $divider_y 90 0.35 150 4 2 1 3] x low
vwire metal1 $x $low $high 0.3
hwire metal3 $x $right $low 0.4
pin VCMREF metal3 [- $right 1.0] [- $low 0.2] $right [+ $low 0.2]

# R1 and R2, each between two dummies

set r1 {20.0 -20.0}
set r2 {26.0 -26.5}
foreach {name length position} [list xr1 20 $r1 xr2 10 $r2] {
    lassign $position cx cy
    resistor $name 0p35 $cx $cy 90 $length 3
    res_dummies $cx $cy 0.35 $length 3 0.25
}

# IREF, IDAC, PM, VBP and VCAS leave the mirror row on metal3

lassign [riser mirror IREF -22.0] low
tap_track mirror,IREF -22.0
vwire metal3 -22.0 $bottom [+ $low 0.2] 0.4
pin IREF metal3 -22.2 $bottom -21.8 [+ $bottom 1.0]

set y [tap_track mirror,IDAC -19.0]
vwire metal3 -19.0 $bottom [+ $y 0.2] 0.4
pin IDAC metal3 -19.2 $bottom -18.8 [+ $bottom 1.0]

set low [tap_track mirror,PM -13.0]
lassign [riser pm PM -13.0] pm_low
tap_track pm,PM -13.0
vwire metal3 -13.0 [- $low 0.2] [+ $pm_low 0.2] 0.4

set low [tap_track mirror,VBP -6.0]
lassign [riser vbp VBP -6.0] vbp_low vbp_high
tap_track vbp,VBP -6.0
vwire metal3 -6.0 [- $low 0.2] $top 0.4
pin VBP metal3 -6.2 [- $top 1.0] -5.8 $top

set low [tap_track mirror,VCAS $cas_x]
lassign [riser cas VCAS $cas_x] cas_low cas_high
tap_track cas,VCAS $cas_x
vwire metal3 $cas_x [- $low 0.2] $top 0.4
pin VCAS metal3 [- $cas_x 0.2] [- $top 1.0] [+ $cas_x 0.2] $top

# IBRF to the top edge

set x 18.0
set y [tap_track vbp,IBRF $x ibrf]
vstrap ibrf 3 $x [- $y 0.2] $top 0.4
pin IBRF metal3 [- $x 0.2] [- $top 1.0] [+ $x 0.2] $top

# IOTA to the left edge and VLO to the right edge, on metal4

set y [tap_track pm,IOTA -21.0]
stack -21.0 $y 3 4
hwire metal4 $left -21.0 $y 0.5
pin IOTA metal4 $left [- $y 0.25] [+ $left 1.0] [+ $y 0.25]

set vlo_y [tap_track pm,VLO 2.0]
stack 2.0 $vlo_y 3 4
hwire metal4 2.0 $right $vlo_y 0.5
pin VLO metal4 [- $right 1.0] [- $vlo_y 0.25] $right [+ $vlo_y 0.25]
lassign [riser lo VLO $lo_x] lo_low lo_high
tap_track lo,VLO $lo_x
stack $lo_x $lo_high 3 4
vwire metal4 $lo_x $lo_high $vlo_y 0.5

# CASTOP from M11 down to R1, LOREF from M12 down to R2

set x 16.0
set y [tap_track cas,CASTOP $x]
lassign [res_stack {*}$r1 90 0.35 20 3 1 -1 3] end_x end_y
vwire metal3 $x [- $end_y 0.2] [+ $y 0.2] 0.4
hwire metal3 $end_x [+ $x 0.2] $end_y 0.4

set x 37.5
set y [tap_track lo,LOREF $x]
lassign [res_stack {*}$r2 90 0.35 10 3 1 1 3] end_x end_y
vwire metal3 $x [- $end_y 0.2] [+ $y 0.2] 0.4
hwire metal3 $end_x [+ $x 0.2] $end_y 0.4

# supply rails along the top and bottom edges

hstrap vdd_rail 2 $left $right [- $top 0.75] 1.0
pin VDD metal2 -1.0 [- $top 1.25] 1.0 [- $top 0.25]
foreach x {-10.0 10.0} {
    stack $x [+ $vbp_y 9.6] 1 2 vdd_rail h
    vstrap vdd_rail 2 $x [+ $vbp_y 9.6] [- $top 0.75] 0.6
}

hstrap vss_rail 2 $left $right [+ $bottom 0.75] 1.0
pin VSS metal2 -1.0 [+ $bottom 0.25] 1.0 [+ $bottom 1.25]
foreach x [list -$mirror_ring $mirror_ring] {
    stack $x -3.4 1 2 vss_rail v
    vstrap vss_rail 2 $x -3.4 [+ $bottom 0.75] 0.4
}
stack 35.0 -3.4 1 2
vwire metal2 35.0 [+ $bottom 0.75] -3.4 0.4
stack 0 [- $divider_y $divider_across] 0 2
vwire metal2 0 [+ $bottom 0.75] [- $divider_y $divider_across] 0.4
# the ring of R2 is tapped under the mirror ring's VSS strap
foreach position [list $r1 $r2] length {20 10} x [list 20.0 $mirror_ring] {
    lassign $position cx cy
    set y [expr {$cy - [lindex [res_ring 0.35 $length 3] 0]}]
    stack $x $y 0 2
    vwire metal2 $x [+ $bottom 0.75] $y 0.4
}

# resistor heads on the rails: R3 and R1 to VDD, R4 and R2 to VSS

lassign [res_stack 0 $divider_y 90 0.35 150 4 1 -1 3] x y
vwire metal3 $x $y [- $top 0.75] 0.4
stack $x [- $top 0.75] 2 3
lassign [res_stack {*}$r1 90 0.35 20 3 1 1 3] x y
vwire metal3 $x $y [- $top 0.75] 0.4
stack $x [- $top 0.75] 2 3
lassign [res_stack 0 $divider_y 90 0.35 150 4 2 -1 2] x y
vwire metal2 $x [+ $bottom 0.75] $y 0.4
lassign [res_stack {*}$r2 90 0.35 10 3 1 -1 2] x y
vwire metal2 $x [+ $bottom 0.75] $y 0.4

write_block bias
quit -noprompt
