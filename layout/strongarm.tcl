# dc current of each branch in mA at the fast corner and 85 C, each the mean
# over one clock period while the comparator decides, about a tenth above
# the figures of `signoff sim signoff/strongarm.toml currents --corner fast`.
# clk is the mean magnitude of the CLK pin current.
array set current {
    vdd_rail 0.018
    vss_rail 0.018
    clk 0.0005
}

source [file join [file dirname [info script]] draw.tcl]
begin_block strongarm

set left -25.8
set right 25.8
set bottom 0.0
set top 69.0

# a single-finger device centred on cx cy, with gate contacts at both ends;
# returns the x of its two strips and the y of its two gate pads
proc unit {name cell w l cx cy} {
    device $name $cell $cx $cy 0 w $w l $l nf 1 guard 0
    set half [expr {$l / 2.0 + 0.145}]
    set reach [expr {$w / 2.0 + ([string match *nfet* $cell] ? 0.275 : 0.32)}]

    # the generated pads are under the least metal1 area
    foreach y [list [- $cy $reach] [+ $cy $reach]] {
        hwire metal1 [- $cx 0.18] [+ $cx 0.18] $y 0.26
    }
    return [list [- $cx $half] [+ $cx $half] [- $cy $reach] [+ $cy $reach]]
}

# a strip joined in metal1 to x, with a via1 there unless it ends on a rail
proc jog {strip y x {via 1}} {
    hwire metal1 [expr {min($strip, $x) - 0.115}] [expr {max($strip, $x) + 0.115}] $y 0.3
    if {$via} {
        cut 1 $x $y
        rect metal1 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    }
}

proc gate_via {x y} {
    hwire metal1 [- $x 0.18] [+ $x 0.18] $y 0.26
    cut 1 $x $y
}

proc column {x y1 y2} {
    vwire metal2 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.28
}

proc track {y x1 x2} {
    hwire metal3 [- $x1 0.3] [+ $x2 0.3] $y 0.4
}

# a metal4 riser between two metal3 tracks or pads
proc riser4 {x y1 y2} {
    cut 3 $x $y1
    cut 3 $x $y2
    vwire metal4 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4
}

# via1 on every gate pad of a net on one side of a row, under a metal2 track
# at the pads or offset from them
proc pad_track {row cy net side {offset 0}} {
    set xs {}
    foreach pad $::pads($row) {
        lassign $pad name x level
        if {$name ne $net || ($level > $cy) != ($side eq "top")} continue
        set y [+ $level $offset]
        if {$offset != 0} {
            rect metal1 [- $x 0.13] [min $level $y] [+ $x 0.13] [max $level $y]
        }
        hwire metal1 [- $x 0.18] [+ $x 0.18] $y 0.26
        cut 1 $x $y
        lappend xs $x
    }
    set x1 [- [tcl::mathfunc::min {*}$xs] 0.3]
    set x2 [+ [tcl::mathfunc::max {*}$xs] 0.3]
    hwire metal2 $x1 $x2 $y 0.28
    set ::track($row,$net,$side) [list $x1 $x2 $y]
}

# substrate or well tap under a rail
proc tap_strip {kind x1 x2 y} {
    setbox $x1 [- $y 0.17] $x2 [+ $y 0.17]
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        setbox [- $x1 0.08] [- $y 0.17] [+ $x2 0.08] [+ $y 0.17]
        paint li
        setbox [- $x1 0.12] [- $y 0.295] [+ $x2 0.12] [+ $y 0.295]
        paint nsd
    }
    rect mcon [+ $x1 0.2] [- $y 0.085] [- $x2 0.2] [+ $y 0.085]
}

# supply rails: VSS along the bottom and top edges, VDD across the middle
# between the core pmos row and the logic pmos row

set vss_low 0.8
set vss_high 68.0
set vdd_y 50.0
foreach y [list $vss_low $vss_high] {
    tap_strip p [+ $left 0.5] [- $right 0.5] $y
    hstrap vss_rail 1 $left $right $y 1.0
}
pin VSS metal1 -1.0 [- $vss_low 0.5] 1.0 [+ $vss_low 0.5]
rect nwell $left 43.9 $right 56.4
tap_strip n [+ $left 0.5] [- $right 0.5] $vdd_y
hstrap vdd_rail 1 $left $right $vdd_y 1.0
pin VDD metal1 $left [- $vdd_y 0.5] [+ $left 1.0] [+ $vdd_y 0.5]

# the two VSS rails joined at both sides on metal4
foreach x {-25.0 25.0} {
    foreach y [list $vss_low $vss_high] {
        stack $x $y 1 4 vss_rail g
    }
    vstrap vss_rail 4 $x $vss_low $vss_high 0.8
}

# every device and net of the latch is drawn as the mirror image of its
# partner (DP and DN, QP and QN, QPB and QNB, M4 and M5 and so on), because a
# tenth of a femtofarad more on DP than on DN moves the threshold by about a
# millivolt. The two crossings that no mirror image can draw, DP with DN and
# QP with QN, are adjacent tracks between like neighbours. The input tracks
# cannot all be mirror images, so they are drawn to give INP and INN the same
# coupling to CLKD, DP, DN and TAIL, because any difference puts a
# differential kick on the IF outputs at every clock edge.

# input pair as a 2 x 2 common-centroid quad, each quadrant two fingers of
# one device, with a dummy at each row end. A is M1 (INP, DP) and B is M2
# (INN, DN); the upper row reads A B and the lower B A.

set lvt sky130_fd_pr__nfet_01v8_lvt
set quadrant 2.635
set dummy_x 6.76
set ring_x 10.6
set lower_y 10.0
set upper_y 16.0
foreach row {lower upper} cy [list $lower_y $upper_y] order {{B A} {A B}} {
    foreach unit $order side {-1 1} {
        set drain [dict get {A DP B DN} $unit]
        set gate [dict get {A INP B INN} $unit]
        fingers $row x${row}_$unit $lvt 4.5 2 [expr {$side * $quadrant}] $cy \
            [list TAIL $drain TAIL] [list $gate $gate]
    }
    foreach side {-1 1} {
        dummy $row x${row}_dummy_$side $lvt 4.5 2 [expr {$side * $dummy_x}] $cy 1 \
            [expr {$side * $ring_x}]
    }
    strip_tracks $row [list TAIL [list [- $cy 0.6] 0.28] DP [list [+ $cy 0.6] 0.28] \
        DN [list [+ $cy 0.6] 0.28]]
}

# the upper row takes its gates at the top, where the drain risers of both
# rows cross them alike. The lower row takes them at the bottom on a track
# under each quadrant, drawn on across its tail strips, and crosses over to
# the far riser on two tracks below, which the quadrant tracks screen from
# the row.
pad_track upper $upper_y INP top
pad_track upper $upper_y INN top
pad_track lower $lower_y INN bottom
pad_track lower $lower_y INP bottom
set pad_y [lindex $track(lower,INN,bottom) 2]
set inner_gate [expr {$quadrant - [pitch 2] / 2.0}]
set outer_strip [expr {$quadrant + [pitch 2]}]
foreach side {-1 1} net {INN INP} y [list [- $pad_y 0.5] [- $pad_y 1.0]] {
    hwire metal2 [expr {$side * ($outer_strip + 0.3)}] [expr {$side * 0.1}] $pad_y 0.28
    set x [expr {$side * $inner_gate}]
    rect metal1 [- $x 0.13] $y [+ $x 0.13] $pad_y
    gate_via $x $y
    hwire metal2 [- $x 0.3] [+ $x 0.3] $y 0.28
    set track(lower,$net,cross) [list [- $x 0.3] [+ $x 0.3] $y]
}

# M46 and M47 return the channel charge of the pair to its gates, in one row
# whose halves are mirror images with INP and INN exchanged. INP takes its
# gates on one track at the top and INN on one at the bottom, so each sees
# the same CLKD wiring at the same distance. The CLKD strips carry only the
# channel charge, so each is contacted at its middle alone, which keeps its
# metal away from the gates.
set kick_y 26.0
fingers kick xkick $lvt 4.5 2 0 $kick_y [lrepeat 9 CLKD] {INN INP INP INN INP INN INN INP} \
    viasrc 10 viadrn 10 diffcov 20
strip_tracks kick [list CLKD [list $kick_y 0.28]]
gate_tracks kick $kick_y INP INN

# latch nmos M4 and M5 with their sources outside, and M39 and M41, the
# inverters that QP and QN drive, beyond them

set latch_y 33.5
set latch_x 3.0
set inverter_x 7.8
lassign [unit xm4 sky130_fd_pr__nfet_01v8 6 1 -$latch_x $latch_y] m4_outer m4_inner m4_low m4_high
lassign [unit xm5 sky130_fd_pr__nfet_01v8 6 1 $latch_x $latch_y] m5_inner m5_outer m5_low m5_high
lassign [unit xm39 sky130_fd_pr__nfet_01v8 1 0.15 -$inverter_x $latch_y] m39_outer m39_inner m39_low m39_high
lassign [unit xm41 sky130_fd_pr__nfet_01v8 1 0.15 $inverter_x $latch_y] m41_inner m41_outer m41_low m41_high
ring -$ring_x 6.0 $ring_x 38.2 p

# the ring ties to the bottom rail on its own
foreach side {-1 1} {
    set x [expr {$side * 9.6}]
    vwire metal1 $x $vss_low 6.0 0.4
}

# the inverter sources reach the bottom rail on their own metal2, apart from
# the ring
foreach side {-1 1} strip [list $m39_outer $m41_outer] {
    set x [expr {$side * 9.9}]
    jog $strip $latch_y $x
    column $x $vss_low $latch_y
    cut 1 $x $vss_low
}

# tail switch M3 below the ring as two mirrored fingers, TAIL inside

set tail_y 3.5
lassign [unit xm3_left sky130_fd_pr__nfet_01v8 2 0.15 -0.6 $tail_y] vss_left tail_left clki_y
lassign [unit xm3_right sky130_fd_pr__nfet_01v8 2 0.15 0.6 $tail_y] tail_right vss_right
foreach strip [list $vss_left $vss_right] x {-1.5 1.5} {
    jog $strip $tail_y $x 0
    vwire metal1 $x $vss_low $tail_y 0.3
}
foreach strip [list $tail_left $tail_right] {
    cut 1 $strip [+ $tail_y 0.4]
    rect metal1 [- $strip 0.16] [+ $tail_y 0.24] [+ $strip 0.16] [+ $tail_y 0.56]
}
hwire metal2 [- $tail_left 0.3] [+ $tail_right 0.3] [+ $tail_y 0.4] 0.28
foreach x {-0.6 0.6} {
    gate_via $x $clki_y
}
hwire metal2 -0.9 0.9 $clki_y 0.28
stack 0 $clki_y 2 4

# TAIL on the axis from the tail switch up to both quad rows

foreach key {lower,TAIL upper,TAIL} {
    tap_track $key 0
}
vwire metal3 0 [+ $tail_y 0.2] [+ [lindex $track(upper,TAIL) 2] 0.2] 0.4
cut 2 0 [+ $tail_y 0.4]

# INP and INN from the bottom edge to every row that they gate. Both run on
# to the top of the charge-return row, so that INN crosses the CLKD track as
# INP does on its way to the top.

foreach side {-1 1} net {INP INN} kick {top bottom} {
    set x [expr {$side * 7.6}]
    foreach key [list upper,$net,top lower,$net,cross kick,$net,$kick] {
        tap_track $key $x
    }
    vwire metal3 $x $bottom [+ [lindex $track(kick,INP,top) 2] 0.2] 0.4
    pin $net metal3 [- $x 0.2] $bottom [+ $x 0.2] [+ $bottom 1.0]
}

# quad drains: each quadrant rises on metal4 at its own side, the upper row
# at 5.6 um and the lower at 6.6 um from the axis. DP and DN cross on two
# adjacent tracks between VSS shields, and each riser passes the other net's
# track once, so both see the same.

set upper_rise 5.6
set lower_rise 6.6
set shield_low 19.6
set dn_cross 20.4
set dp_cross 21.2
set shield_high 22.0
foreach side {-1 1} upper_net {DP DN} lower_net {DN DP} {
    set x [expr {$side * $upper_rise}]
    stack $x [tap_track upper,$upper_net $x] 3 4
    set x [expr {$side * $lower_rise}]
    set y [tap_track lower,$lower_net $x]
    stack $x $y 3 4
    cut 3 $x [dict get [list DP $dp_cross DN $dn_cross] $lower_net]
    vwire metal4 $x $y [+ $dp_cross 0.2] 0.4
}
track $dn_cross -$lower_rise $upper_rise
track $dp_cross -$upper_rise $lower_rise
foreach y [list $shield_low $shield_high] {
    track $y -$lower_rise $lower_rise
}

# the shields tie to the VSS fill of the upper dummies
foreach side {-1 1} {
    set x [expr {$side * 6.1}]
    vwire metal1 $x [+ $upper_y 2.0] $shield_high 0.3
    foreach y [list $shield_low $shield_high] {
        stack $x $y 1 3
    }
}

# core tracks between the latch nmos and the core pmos: QP and QN between
# the two CLKI tracks, then DP and DN, then QPB and QNB
set channel {39.4 40.2 41.0 41.8 42.6 43.4}
lassign $channel clki_low qp_track qn_track clki_high dp_track qpb_track

# the upper drain risers go on to the latch sources and to the DP and DN
# core tracks
foreach side {-1 1} net {DP DN} strip [list $m4_outer $m5_outer] {
    set x [expr {$side * $upper_rise}]
    cut 3 $x [dict get [list DP $dp_cross DN $dn_cross] $net]
    jog $strip $latch_y $x 0
    stack $x $latch_y 1 4
    vwire metal4 $x [lindex $track(upper,$net) 2] [+ $dp_track 0.2] 0.4
    cut 3 $x $dp_track
}

# CLKD from the kick row up to the logic on two mirrored risers

set clkd_x 8.9
foreach side {-1 1} {
    stack [expr {$side * $clkd_x}] $kick_y 2 4
}

# core pmos: the latch pmos M6 and M7 over M4 and M5, then the precharge
# devices and the inverter pmos M38 and M40 outside them, all gates and
# drains down to the core tracks

set pmos_y 46.5
set pfet sky130_fd_pr__pfet_01v8
lassign [unit xm6 $pfet 4 0.5 -$latch_x $pmos_y] m6_outer m6_inner m6_low
lassign [unit xm7 $pfet 4 0.5 $latch_x $pmos_y] m7_inner m7_outer m7_low
foreach side {-1 1} outer [list $m6_outer $m7_outer] inner [list $m6_inner $m7_inner] \
        strip [list $m4_inner $m5_inner] low [list $m6_low $m7_low] high [list $m4_high $m5_high] {
    set x [expr {$side * $latch_x}]
    jog $outer $pmos_y [expr {$side * 3.9}] 0
    vwire metal1 [expr {$side * 3.9}] $pmos_y $vdd_y 0.3

    # drain column, QP on the left
    set drain [expr {$side * 2.1}]
    jog $inner $pmos_y $drain
    jog $strip $latch_y $drain
    column $drain $latch_y $pmos_y
    cut 2 $drain [expr {$side < 0 ? $qp_track : $qn_track}]

    # gate column, QN on the left
    gate_via $x $low
    gate_via $x $high
    column $x $high $low
    cut 2 $x [expr {$side < 0 ? $qn_track : $qp_track}]
}

foreach {name cx width length drain drain_track gate gate_track} [list \
        xm8 -5.7 1 0.15 QP $qp_track CLKI $clki_high \
        xm9 5.7 1 0.15 QN $qn_track CLKI $clki_high \
        xm10 -8.4 1 0.15 DP $dp_track CLKI $clki_high \
        xm11 8.4 1 0.15 DN $dp_track CLKI $clki_high \
        xm38 -11.1 0.5 0.5 QPB $qpb_track QP $qp_track \
        xm40 11.1 0.5 0.5 QNB $qpb_track QN $qn_track] {
    set side [expr {$cx < 0 ? -1 : 1}]
    lassign [unit $name $pfet $width $length $cx $pmos_y] one two low
    set outer [expr {$side < 0 ? $one : $two}]
    set inner [expr {$side < 0 ? $two : $one}]
    jog $outer $pmos_y [expr {$cx + $side * 0.9}] 0
    vwire metal1 [expr {$cx + $side * 0.9}] $pmos_y $vdd_y 0.3
    set x [expr {$cx - $side * 0.9}]
    jog $inner $pmos_y $x
    column $x $pmos_y $drain_track
    cut 2 $x $drain_track
    gate_via $cx $low
    column $cx $low $gate_track
    cut 2 $cx $gate_track
}

# M39 and M41: gate to QP or QN, drain to QPB or QNB
foreach side {-1 1} inner [list $m39_inner $m41_inner] high [list $m39_high $m41_high] {
    set x [expr {$side * ($inverter_x - 0.9)}]
    jog $inner $latch_y $x
    column $x $latch_y $qpb_track
    cut 2 $x $qpb_track
    set x [expr {$side * $inverter_x}]
    gate_via $x $high
    column $x $high [expr {$side < 0 ? $qp_track : $qn_track}]
    cut 2 $x [expr {$side < 0 ? $qp_track : $qn_track}]
}

# core tracks, each pair the mirror image of the other

set qpb_x 9.8
foreach y [list $clki_low $clki_high] {
    track $y -11.1 11.1
}
track $qp_track -11.1 $latch_x
track $qn_track -$latch_x 11.1
track $dp_track -7.5 -$upper_rise
track $dp_track $upper_rise 7.5
track $qpb_track -10.2 -6.9
track $qpb_track 6.9 10.2

# logic: single-finger devices, nmos on even slots along the top and pmos on
# odd slots over the VDD rail, so that no two columns meet. Each row is slot,
# device, width, length, left strip, gate, right strip.

set slot 1.35
set logic_n 64.5
set logic_p 53.5
set logic {
    -17 xm36 4 0.15 DEC O2 VDD
    -16 xm37 2 0.15 DEC O2 VSS
    -15 xm34 2 0.15 O2 O1 VDD
    -14 xm35 1 0.15 O2 O1 VSS
    -13 xm32 1 0.15 O1 B VDD
    -12 xm33 0.5 0.15 O1 B VSS
    -11 xm18 1 0.15 RSTB RST_N VDD
    -10 xm19 0.5 0.15 RSTB RST_N VSS
    -9 xm20 1 0.15 RSTI RSTB VDD
    -8 xm21 0.5 0.15 RSTI RSTB VSS
    -7 xm42 1 0.15 SETB QPB VDD
    -6 xm43 0.5 0.15 SETB QPB VSS
    -5 xm12 2 0.15 CLKB CLK VDD
    -4 xm14 2 0.15 CLKB CLK GATE
    -3 xm48 3 0.15 CLKD CLKB VDD
    -2 xm15 2 0.15 GATE EN VSS
    -1 xm16_left 3 0.15 VDD CLKB CLKI
    0 xm17 3 0.15 CLKI CLKB VSS
    1 xm16_right 3 0.15 CLKI CLKB VDD
    2 xm49 1.5 0.15 VSS CLKB CLKD
    3 xm13 2 0.15 VDD EN CLKB
    6 xm45 0.5 0.15 VSS QNB CLRB
    7 xm44 1 0.15 VDD QNB CLRB
    8 xm24 1 0.15 A SETB SA
    9 xm22 1 0.15 A SETB VDD
    10 xm25 1 0.15 SA B VSS
    11 xm23 1 0.15 VDD B A
    12 xm29 1.5 0.15 B CLRB SB1
    13 xm26 1 0.15 B CLRB VDD
    14 xm30 1.5 0.15 SB1 A SB2
    15 xm27 1 0.15 VDD A B
    16 xm31 1.5 0.15 SB2 RSTI VSS
    17 xm28 1 0.15 B RSTI VDD
}

# logic tracks, bottom up; nets on one track never overlap
set tracks {
    {CLKI O1 CLRB}
    {CLKB O2 A}
    {CLKD DEC RSTB}
    {QPB QNB RST_N CLK EN}
    SETB
    RSTI
    B
}
set track_y {}
for {set t 0} {$t < [llength $tracks]} {incr t} {
    foreach net [lindex $tracks $t] {
        dict set track_y $net [expr {57.0 + 0.8 * $t}]
    }
}

# each device's columns run to its nets' tracks; internal nodes of a stack
# (GATE, SA, SB1, SB2) are metal1 bars between neighbouring strips
set columns {}
set bars {}
foreach {k name w l west gate east} $logic {
    set cx [expr {$k * $slot}]
    set n [expr {$k % 2 == 0}]
    set cy [expr {$n ? $logic_n : $logic_p}]
    set cell [expr {$n ? "sky130_fd_pr__nfet_01v8" : $pfet}]
    set rail [expr {$n ? $vss_high : $vdd_y}]
    lassign [unit $name $cell $w $l $cx $cy] one two low high
    foreach strip [list $one $two] net [list $west $east] side {-1 1} {
        set x [expr {$cx + $side * 0.9}]
        if {$net in {VDD VSS}} {
            jog $strip $cy $x 0
            vwire metal1 $x $cy $rail 0.3
        } elseif {$net in {GATE SA SB1 SB2}} {
            dict lappend bars $net [list $strip $cy]
        } else {
            jog $strip $cy $x
            dict lappend columns $net [list $x $cy]
        }
    }
    set pad [expr {$n ? $low : $high}]
    gate_via $cx $pad
    dict lappend columns $gate [list $cx $pad]
}
dict for {net ends} $bars {
    lassign $ends first second
    hwire metal1 [expr {[lindex $first 0] - 0.115}] [expr {[lindex $second 0] + 0.115}] \
        [lindex $first 1] 0.3
}

# risers from the core and pins at the top edge join their tracks
set risers [dict create CLKI {0} QPB [list -$qpb_x] QNB [list $qpb_x] CLKD [list -$clkd_x $clkd_x]]
set pins {CLK -6.1 EN 2.0 RST_N -14.2 DEC -23.2}
dict for {net ends} $columns {
    set y [dict get $track_y $net]
    set xs {}
    foreach end $ends {
        lassign $end x from
        column $x $from $y
        cut 2 $x $y
        lappend xs $x
    }
    if {[dict exists $risers $net]} {
        lappend xs {*}[dict get $risers $net]
    }
    if {[dict exists $pins $net]} {
        lappend xs [dict get $pins $net]
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

riser4 0 $clki_y [dict get $track_y CLKI]
foreach y [list $clki_low $clki_high] {
    cut 3 0 $y
}
riser4 -$qpb_x $qpb_track [dict get $track_y QPB]
riser4 $qpb_x $qpb_track [dict get $track_y QNB]
foreach x [list -$clkd_x $clkd_x] {
    riser4 $x $kick_y [dict get $track_y CLKD]
}

foreach {net x} $pins {
    set y [dict get $track_y $net]
    if {$net eq "CLK"} {
        via_array clk 3 $x $y
        vstrap clk 4 $x [- $y 0.2] $top 0.4
    } else {
        cut 3 $x $y
        vwire metal4 $x [- $y 0.2] $top 0.4
    }
    pin $net metal4 [- $x 0.2] [- $top 1.0] [+ $x 0.2] $top
}

# inner nets named for the extraction
foreach key {upper,DP upper,DN upper,TAIL kick,CLKD} {
    lassign $track($key) x1 x2 y
    tag [lindex [split $key ,] 1] metal2 [+ $x1 0.15] $y
}
tag QP metal2 -2.1 $qp_track
tag QN metal2 2.1 $qn_track
tag CLKI metal2 0.7 $clki_y

write_block strongarm
quit -noprompt
