# dc current of each branch in mA at the fast corner and 85 C with the CMFB
# part fully on, about a tenth above the figures of
# `signoff sim signoff/mixer_core.toml current_table --corner fast`
array set current {
    pair_drain 0.54
    pair_source 0.85
    vss_trunk 0.85
    mirror 0.58
    quad_drain 0.55
    fold_source 0.90
    cascode 0.38
    load 0.38
    cmfb 0.34
    vdd_strap 0.90
    vdd_rail 1.80
    vss_rail 2.40
}

source [file join [file dirname [info script]] draw.tcl]
begin_block mixer_core

# rf pair and its mirror reference in one common-centroid row, with end
# dummies. A is M1, B is M2 and C the reference; read from the other end the
# row swaps A and B and keeps C, so all three centroids coincide.

set pair_y 23.6
set pair_ring 10.4
set shift 3.5

set slots {B A C B A C B C C A C B A C B A}
set pattern [list A {*}[concat {*}[lmap slot $slots {list $slot $slot}]] B]
set gates [lmap finger $pattern {dict get {A GP B GN C IBRF} $finger}]
set drains {A DP B DN C REFD}
set nodes {}
for {set k 0} {$k <= [llength $pattern]} {incr k} {
    set finger [lindex $pattern [min $k [- [llength $pattern] 1]]]
    lappend nodes [expr {$k % 2 ? "VSS" : [dict get $drains $finger]}]
}
fingers pair xpair sky130_fd_pr__nfet_01v8 2 0.15 0 $pair_y $nodes $gates
fingers pair xpair_left sky130_fd_pr__nfet_01v8 2 0.15 -9.24 $pair_y {VSS VSS VSS} {= =}
fingers pair xpair_right sky130_fd_pr__nfet_01v8 2 0.15 9.24 $pair_y {VSS VSS VSS} {= =}
strip_tracks pair [list DP [list [+ $pair_y 0.78] 0.28] VSS [list [+ $pair_y 0.22] 0.44] \
    REFD [list [- $pair_y 0.3] 0.28] DN [list [- $pair_y 0.8] 0.28]]
gate_tracks pair $pair_y {GN GP IBRF} {GP GN IBRF} 0.45

# the sources leave on their own metal2 to the trunks, never through the ring
ring -$pair_ring [- $pair_y 2.8] $pair_ring [+ $pair_y 2.8] p
hstrap pair_source 2 [- -$pair_ring 0.3] [+ $pair_ring 0.3] [+ $pair_y 0.22] 0.44

# rf gate bias and mirror resistors

set reach [lindex [res_end 0 0 0 0.35 9 1 0 1] 1]
set bias_y [expr {$pair_y - $reach}]
set bias_x [expr {9.3 + $shift}]
resistor xr2 0p35 -$bias_x $bias_y 0 9 1
resistor xr3 0p35 $bias_x $bias_y 0 9 1
resistor xr4 1p41 0 15.5 90 3.7 1
foreach x [list -$bias_x $bias_x] {
    res_stack $x $bias_y 0 0.35 9 1 0 1 3
    res_stack $x $bias_y 0 0.35 9 1 0 -1 3
}
set ibrf_y [expr {$bias_y - $reach}]
lassign [res_stack 0 15.5 90 1.41 3.7 1 0 -1 3 mirror v] x y
vstrap mirror 3 $x $ibrf_y $y 0.4
lassign [riser pair IBRF $x] low
vwire metal3 $x $y [+ $low 0.2] 0.4
lassign [res_stack 0 15.5 90 1.41 3.7 1 0 1 3 mirror v] refd_x refd_r
vstrap mirror 3 $refd_x $refd_r [+ [tap_track pair,REFD $refd_x mirror] 0.2] 0.4
hwire metal3 [- -$bias_x 0.2] [+ $bias_x 0.2] $ibrf_y 0.4

# dc blocks, top plates on the gates so that the bottom plates load the rf
# pins rather than the gates

device xc1 sky130_fd_pr__cap_mim_m3_1 [- -21.73 $shift] 15.5 mirror w 20 l 20
device xc2 sky130_fd_pr__cap_mim_m3_1 [+ 21.73 $shift] 15.5 0 w 20 l 20
foreach side {-1 1} net {GP GN} {
    set x [expr {$side * 6.5}]
    riser pair $net $x
    hwire metal3 $x [expr {$side * $bias_x}] $pair_y 0.4
    cut 3 [expr {$side * $bias_x}] $pair_y
    hwire metal4 [expr {$side * ($bias_x - 0.25)}] [expr {$side * (11.6 + $shift)}] $pair_y 0.5
}

# termination and rf inputs

# three strips of 300 ohm, so that the body is 80 % of the value, RFP on
# their lower heads and RFN on their upper heads. The centre strip is
# contacted either side of the IBRF wire.

set term_y 5.445
resistor xr1 5p73 0 $term_y 0 4.0 3
foreach end {-1 1} {
    foreach k {0 1 2} {
        lassign [res_end 0 $term_y 0 5.73 4.0 3 $k $end] x y
        foreach offset [expr {$k == 1 ? {-1.5 1.5} : {0}}] {
            stack [+ $x $offset] $y 1 4
        }
    }
    hwire metal4 -6.5 6.5 $y 0.8
}
hwire metal4 -22.5 -6.5 [lindex [res_end 0 $term_y 0 5.73 4.0 3 0 -1] 1] 0.8
set y [lindex [res_end 0 $term_y 0 5.73 4.0 3 0 1] 1]
hwire metal4 6.5 8.9 $y 0.8
cut 3 8.7 $y
hwire metal3 8.5 [+ 11.2 $shift] $y 0.5
foreach side {-1 1} net {RFP RFN} {
    vwire metal4 [expr {$side * 22.5}] 0 4.0 1.0
    cut 3 [expr {$side * 22.5}] 3.7
    vwire metal3 [expr {$side * 22.5}] 3.4 5.8 0.5
    pin $net metal4 [expr {$side * 22.5 - 0.5}] 0 [expr {$side * 22.5 + 0.5}] 1.0
}
vwire metal3 0 0 [+ $ibrf_y 0.2] 0.4
pin IBRF metal3 -0.2 0 0.2 1.0

# substrate ground

hstrap vss_rail 2 -56.5 56.5 0.8 1.0
pin VSS metal2 -1.0 0.3 1.0 1.3
foreach x {-6 -3 3 6} {
    stack $x [- $term_y [lindex [res_ring 5.73 4.0 3] 1]] 0 2
}
foreach side {-1 1} {
    set x [expr {$side * $pair_ring}]
    vstrap vss_trunk 2 $x 0.3 [+ $pair_y 0.22] 0.6
    stack $x [- $pair_y 2.0] 1 2
    set ring [expr {$side * [lindex [res_ring 1.41 3.7 1] 1]}]
    stack $ring 15.5 0 2
    hwire metal2 $ring $x 15.5 0.38
    set ring [expr {$side * ($bias_x - [lindex [res_ring 0.35 9 1] 0])}]
    stack $ring $bias_y 0 2
    hwire metal2 $ring $x $bias_y 0.38
    vstrap load 2 [expr {$side * 55.5}] 0.3 111.2 1.0
}

# switching quad, M3 M5 M6 M4 M4 M6 M5 M3 repeating in one row, so every
# device has its centroid in the middle. Gate contacts alternate top and
# bottom, which puts both lo phases on both sides.

set quad_y 39.0
set nodes {}
set gates {}
for {set k 0} {$k <= 40} {incr k} {
    lappend nodes [lindex {DP FP DN FN DP FN DN FP} [expr {$k % 8}]]
}
for {set i 0} {$i < 40} {incr i} {
    lappend gates [lindex {GLP GLN GLP GLN GLN GLP GLN GLP} [expr {$i % 8}]]
}
fingers quad xquad sky130_fd_pr__nfet_01v8_lvt 2 0.15 0 $quad_y $nodes $gates
dummy quad xquad_left sky130_fd_pr__nfet_01v8_lvt 2 0.15 -10.68 $quad_y 2 -11.9
dummy quad xquad_right sky130_fd_pr__nfet_01v8_lvt 2 0.15 10.68 $quad_y 2 11.9
strip_tracks quad [list FP [list [+ $quad_y 0.63] 0.28] DP [list [+ $quad_y 0.21] 0.28] \
    DN [list [- $quad_y 0.21] 0.28] FN [list [- $quad_y 0.63] 0.28]]
gate_tracks quad $quad_y {GLN GLP} {GLP GLN}
foreach key {pair,DP pair,DN pair,GP,top pair,GN,top quad,GLP,top quad,GLN,top} {
    lassign $track($key) x1 x2 y
    tag [lindex [split $key ,] 1] metal2 [+ $x1 0.15] $y
}
ring -11.9 [- $quad_y 2.4] 11.9 [+ $quad_y 2.4] p

# lo gate bias, one resistor below the row and its twin above

set lo_bias 3.9
resistor xrlo1 0p35 0 [- $quad_y $lo_bias] 90 19 1
resistor xrlo2 0p35 0 [+ $quad_y $lo_bias] 90 19 1
foreach side {-1 1} net {GLP GLN} {
    lassign [res_stack 0 [expr {$quad_y + $side * $lo_bias}] 90 0.35 19 1 0 $side 3] x y
    lassign [riser quad $net $x] low high
    vwire metal3 $x $y [expr {$side < 0 ? $high : $low}] 0.4
    set y [expr {$side < 0 ? $low : $high}]
    hwire metal3 $x [expr {$side * 14.2}] $y 0.4
    cut 3 [expr {$side * 14.0}] $y
    hwire metal4 [expr {$side * 13.75}] [expr {$side * 16.4}] $y 0.5
}

# lo couplers turned like the dc blocks, and point-symmetric about the quad

device xc3 sky130_fd_pr__cap_mim_m3_1 -26.5 $quad_y mirror w 20 l 20
device xc4 sky130_fd_pr__cap_mim_m3_1 26.5 $quad_y 0 w 20 l 20
hwire metal4 -56.5 -37.0 $quad_y 1.0
hwire metal4 37.0 56.5 $quad_y 1.0
pin LOP metal4 -56.5 [- $quad_y 0.5] -55.5 [+ $quad_y 0.5]
pin LON metal4 55.5 [- $quad_y 0.5] 56.5 [+ $quad_y 0.5]

# shields between each lo coupler and the dc block below it, metal3 and
# metal4 over a substrate tap, tied to the side rail on their own
set shield_y 27.25
foreach side {-1 1} {
    set inner [expr {$side * 10.2}]
    set outer [expr {$side * 38.6}]
    setbox $inner [- $shield_y 0.17] $outer [+ $shield_y 0.17]
    sky130::subconn_draw
    rect mcon [+ [min $inner $outer] 0.2] [- $shield_y 0.085] [- [max $inner $outer] 0.2] [+ $shield_y 0.085]
    hwire metal1 $inner $outer $shield_y 0.4
    rect via1 [+ [min $inner $outer] 0.2] [- $shield_y 0.13] [- [max $inner $outer] 0.2] [+ $shield_y 0.13]
    rect via2 [+ [min $inner $outer] 0.2] [- $shield_y 0.14] [- [max $inner $outer] 0.2] [+ $shield_y 0.14]
    rect via3 [+ [min $inner $outer] 0.2] [- $shield_y 0.16] [- [max $inner $outer] 0.2] [+ $shield_y 0.16]
    foreach metal {metal2 metal3 metal4} {
        hwire $metal $inner $outer $shield_y 0.6
    }
    hwire metal2 $outer [expr {$side * 55.5}] $shield_y 0.6
}

# vlo from both resistors up to one trunk above the quad, away from the rf
# side
set vlo_y 50.3
lassign [res_stack 0 [+ $quad_y $lo_bias] 90 0.35 19 1 0 -1 4] x y
hwire metal4 $x -13.0 $y 0.5
vwire metal4 -13.0 $y $vlo_y 0.5
lassign [res_stack 0 [- $quad_y $lo_bias] 90 0.35 19 1 0 1 4] x y
hwire metal4 $x 13.0 $y 0.5
vwire metal4 13.0 $y $vlo_y 0.5
hwire metal4 -13.25 56.5 $vlo_y 0.5
pin VLO metal4 55.5 [- $vlo_y 0.25] 56.5 [+ $vlo_y 0.25]

# quad ring and its resistor rings to the side rails, apart from the rf
# ring

foreach x {-7 7} {
    vwire metal2 $x [- $quad_y $lo_bias 0.94] [- $quad_y 2.2] 0.4
    vwire metal2 $x [+ $quad_y 2.2] [+ $quad_y $lo_bias 0.94] 0.4
    foreach y [list [- $quad_y 2.4] [+ $quad_y 2.4]] {
        stack $x $y 1 2
    }
    hwire metal2 $x [expr {$x < 0 ? -55.5 : 55.5}] [- $quad_y 2.4] 0.4
    set across [lindex [res_ring 0.35 19 1] 0]
    foreach offset [list -$across $across] {
        stack $x [expr {$quad_y - $lo_bias + $offset}] 0 2
        stack $x [expr {$quad_y + $lo_bias + $offset}] 0 2
    }
}

# rf drains up to the quad sources, point-symmetric

foreach x {-1 1} net {DP DN} {
    set low [tap_track pair,$net $x pair_drain]
    set high [tap_track quad,$net $x pair_drain]
    vstrap pair_drain 3 $x [- $low 0.2] [+ $high 0.2] 0.4
}

# cascodes M9 and M10 as ABBAABBAABBA, neighbouring units of one device
# sharing a diffusion

set cascode_y 79.5
set x -26.72
foreach {name nf unit} {xcascode_left 2 - xm9_1 6 A xm10_1 12 B xm9_2 12 A xm10_2 12 B
        xm9_3 12 A xm10_3 12 B xm9_4 6 A xcascode_right 2 -} {
    set span [expr {$nf * [pitch 0.35]}]
    set cx [expr {$x + $span / 2.0}]
    if {$unit eq "-"} {
        dummy cascode $name sky130_fd_pr__pfet_01v8_lvt 6 0.35 $cx $cascode_y $nf \
            [expr {$cx < 0 ? -27.4 : 27.4}]
    } else {
        lassign [expr {$unit eq "A" ? {FP IFP} : {FN IFN}}] source drain
        set nodes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend nodes [expr {$k % 2 ? $drain : $source}]
        }
        fingers cascode $name sky130_fd_pr__pfet_01v8_lvt 6 0.35 $cx $cascode_y $nodes [lrepeat $nf VCAS]
    }
    set x [expr {$x + $span + 0.6}]
}
strip_tracks cascode [list IFP [list [+ $cascode_y 1.35] 0.5] FP [list [+ $cascode_y 0.45] 0.5] \
    FN [list [- $cascode_y 0.45] 0.5] IFN [list [- $cascode_y 1.35] 0.5]]
gate_tracks cascode $cascode_y VCAS VCAS
ring -27.4 [- $cascode_y 4.1] 27.4 [+ $cascode_y 4.1] n

# current sources M7 and M8 as ABBA units of two fingers in two halves, with
# M11 M12 M12 M11 between them and a dummy finger at each end

set source_y 94.0
set units {}
for {set j 0} {$j < 26} {incr j} {
    lappend units [expr {$j % 4 == 0 || $j % 4 == 3 ? "FP" : "FN"}]
}
set nodes {VDD VDD}
foreach drain [lrange $units 0 12] {
    lappend nodes $drain VDD
}
fingers source xm7m8_left sky130_fd_pr__pfet_01v8 16 1 -25.935 $source_y $nodes [list = {*}[lrepeat 26 VBP]]
set nodes VDD
foreach drain [lrange $units 13 25] {
    lappend nodes $drain VDD
}
lappend nodes VDD
fingers source xm7m8_right sky130_fd_pr__pfet_01v8 16 1 25.935 $source_y $nodes [list {*}[lrepeat 26 VBP] =]

# the lvt cmfb part, apart from the regular devices by its implant
fingers source xm11_left sky130_fd_pr__pfet_01v8_lvt 16 0.35 -3.88 $source_y {SCP FP SCP FP} [lrepeat 3 VCMFB]
fingers source xm12 sky130_fd_pr__pfet_01v8_lvt 16 0.35 0 $source_y {SCN FN SCN FN SCN FN SCN} [lrepeat 6 VCMFB]
fingers source xm11_right sky130_fd_pr__pfet_01v8_lvt 16 0.35 3.88 $source_y {FP SCP FP SCP} [lrepeat 3 VCMFB]
strip_tracks source [list VDD/top [list [+ $source_y 5.5] 1.5] SCP [list [+ $source_y 2.5] 0.4] \
    FP [list [+ $source_y 1.0] 0.6] FN [list [- $source_y 1.0] 0.6] \
    SCN [list [- $source_y 2.5] 0.4] VDD/bottom [list [- $source_y 5.5] 1.5]]
gate_tracks source $source_y {VBP VCMFB} {VBP VCMFB}
foreach net {SCP SCN} {
    lassign $track(source,$net) x1 x2 y
    tag $net metal2 [+ $x1 0.15] $y
}
ring -44.1 [- $source_y 9.6] 44.1 [+ $source_y 9.6] n

# one well under both rows, the rings joined in metal1

rect nwell -27.665 [- $cascode_y 4.365] 27.665 [+ $cascode_y 4.365]
rect nwell -44.365 [- $source_y 9.865] 44.365 [+ $source_y 9.865]
rect nwell -27.665 [+ $cascode_y 4.0] 27.665 [- $source_y 9.5]
foreach x {-20 -10 10 20} {
    vwire metal1 $x [+ $cascode_y 4.1] [- $source_y 9.6] 0.5
}

# fold nodes from the quad up to the cascodes and the sources

foreach x {-3 3} net {FP FN} {
    set middle [tap_track cascode,$net $x fold_source]
    set low [tap_track quad,$net $x quad_drain]
    set high [tap_track source,$net $x fold_source]
    vstrap quad_drain 3 $x [- $low 0.2] [+ $middle 0.2] 0.4
    vstrap fold_source 3 $x [- $middle 0.2] [+ $high 0.2] 0.4
}
foreach side {-1 1} net {FP FN} {
    cut 3 [expr {$side * 3}] 51.5
    hwire metal4 [expr {$side * 2.7}] [expr {$side * 56.5}] 51.5 0.5
    pin $net metal4 [expr {$side * 56.5 - 0.5}] 51.25 [expr {$side * 56.5 + 0.5}] 51.75
}

# bias inputs out of the top edge

foreach row {source source cascode} net {VBP VCMFB VCAS} x {-30 -5.5 24} {
    vwire metal3 $x [lindex [riser $row $net $x] 1] 121.0 0.4
    pin $net metal3 [- $x 0.2] 120.5 [+ $x 0.2] 121.0
}

# cmfb degeneration

set degeneration_y 110.7
resistor xrdeg 1p41 0 $degeneration_y 0 4.0 2
foreach k {0 1} net {SCP SCN} {
    lassign [res_stack 0 $degeneration_y 0 1.41 4.0 2 $k -1 3 cmfb g] x y
    vstrap cmfb 3 $x [- [tap_track source,$net $x cmfb] 0.2] $y 0.4
    lassign [res_stack 0 $degeneration_y 0 1.41 4.0 2 $k 1 4 cmfb g] x y
    vstrap cmfb 4 $x $y 117.0 0.5
}
set ring [expr {-[lindex [res_ring 1.41 4.0 2] 0]}]
stack $ring $degeneration_y 0 2
hwire metal2 -55.5 $ring $degeneration_y 0.38

# supply straps down to both vdd tracks of the source row; the n ring ties
# to them at its top edge and carries no current

hstrap vdd_rail 4 -45 45 117.5 2.0
pin VDD metal4 -1.0 116.5 1.0 118.5
foreach x {-36 -12 12 36} {
    stack $x [+ $source_y 9.6] 0 4
    vstrap vdd_strap 4 $x [- $source_y 5.5] 117.0 1.0
    foreach y [list [+ $source_y 5.5] [- $source_y 5.5]] {
        stack $x $y 2 4 vdd_strap g
    }
}

# loads R3 R4 and sense resistors R5 R6, each pair between two dummies

set load_y 67.0
set sense_y 56.5
resistor xr3r4 2p85 0 $load_y 90 41.8 4
resistor xr5r6 0p35 0 $sense_y 90 100 4
set load_along [lindex [res_ring 2.85 41.8 4] 1]
set sense_along [lindex [res_ring 0.35 100 4] 1]
res_dummies 0 $load_y 2.85 41.8 4 0.5
res_dummies 0 $sense_y 0.35 100 4 0.25

foreach side {-1 1} net {IFP IFN} k {1 2} {
    set x [lindex [res_end 0 $load_y 90 2.85 41.8 4 $k $side] 0]
    set top [tap_track cascode,$net $x cascode]
    lassign [res_stack 0 $sense_y 90 0.35 100 4 $k $side 3] far y
    vstrap load 3 $x [- $y 0.2] [+ $top 0.2] 0.4
    hwire metal3 $far $x $y 0.4
    hwire metal3 $far [expr {$side * 56.5}] $y 0.4
    pin $net metal3 [expr {$side * 56.5 - 0.5}] [- $y 0.2] [expr {$side * 56.5 + 0.5}] [+ $y 0.2]
    res_stack 0 $load_y 90 2.85 41.8 4 $k $side 3 load v
    lassign [res_stack 0 $load_y 90 2.85 41.8 4 [- 3 $k] $side 2 load v] x y
    stack [expr {$side * $load_along}] $y 0 2
    hstrap load 2 $x [expr {$side * 55.5}] $y 0.38
}

foreach k {1 2} side {1 -1} {
    lassign [res_stack 0 $sense_y 90 0.35 100 4 $k $side 4] x y
    vwire metal4 $x 54.0 $y 0.5
}
hwire metal4 -51.25 56.5 54.0 0.5
pin CMS metal4 55.5 53.75 56.5 54.25

foreach side {-1 1} {
    stack [expr {$side * $load_along}] $load_y 0 2
    hwire metal2 [expr {$side * $load_along}] [expr {$side * 55.5}] $load_y 0.38
    stack [expr {$side * $sense_along}] $sense_y 0 2
    hwire metal2 [expr {$side * $sense_along}] [expr {$side * 55.5}] $sense_y 0.38
}

write_block mixer_core
quit -noprompt
