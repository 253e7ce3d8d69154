# dc current of each branch in mA at the fast corner, 85 C and 1.98 V with
# every bit on and HALF low, about a tenth above the figures of
# `signoff sim signoff/trim_dac.toml currents --corner fast`
array set current {
    unit 0.00060
    bit 0.0190
    diode 0.0058
    vdd_rail 0.045
    vss_rail 0.0009
}

source [file join [file dirname [info script]] draw.tcl]
begin_block trim_dac

# unit array, seven rows of eleven 4/4 units in a ring of dummies. Rows 4
# to 6 are rows 2 to 0 turned through 180 degrees, so every bit and the
# diode have their centroid on the half-LSB unit H in the middle; bit 0 and
# the inner dummy X are the one pair that cannot share it.

set upper {
    {5 D 5 5 X 4 5 5 5 D 5}
    {4 5 3 5 4 2 4 5 3 5 4}
    {5 4 5 3 D 1 D 3 5 4 5}
    {5 D 4 2 0 H X 2 4 D 5}
}
set units [lrange $upper 0 3]
foreach row [lreverse [lrange $upper 0 2]] {
    lappend units [lreverse $row]
}
set drains {5 S5 4 S4 3 S3 2 S2 1 S1 0 S0 H SH D IDAC}

# one metal2 track for each net of a row, across the unit's 4 um strips
set slots {S5 1.68 S4 1.26 S3 0.84 S2 0.42 VDD 0 S1 -0.42 S0 -0.84 SH -1.26 IDAC -1.68}

set column_pitch 5.2
set row_pitch 5.6
set array_y 40.5
set ring_x 34.7
set ring_bottom 14.6
set ring_top 66.4
set unit sky130_fd_pr__pfet_01v8_lvt

proc unit_x {column} {
    return [expr {($column - 5) * $::column_pitch}]
}

proc unit_y {row} {
    return [expr {$::array_y - ($row - 3) * $::row_pitch}]
}

for {set row -1} {$row <= 7} {incr row} {
    set y [unit_y $row]
    set nets {VDD}
    for {set column -1} {$column <= 11} {incr column} {
        set x [unit_x $column]
        set slot [expr {$row < 0 || $row > 6 || $column < 0 || $column > 10 ? "X" :
            [lindex $units $row $column]}]
        set name xunit_[expr {$row + 1}]_[expr {$column + 1}]
        if {$slot eq "X"} {
            fingers row$row $name $unit 4 4 $x $y {VDD VDD} {=}
        } else {
            set drain [dict get $drains $slot]
            fingers row$row $name $unit 4 4 $x $y [list VDD $drain] {IDAC}
            lappend nets $drain
        }
    }
    set spec {}
    foreach net [lsort -unique $nets] {
        lappend spec $net [list [+ $y [dict get $slots $net]] 0.28]
    }
    strip_tracks row$row $spec
    if {[llength $nets] > 1} {
        gate_tracks row$row $y IDAC IDAC
    }
}

ring -$ring_x $ring_bottom $ring_x $ring_top n

# n taps in local interconnect between the rows, joined to the ring, so that
# no unit lies 15 um or more from a tap
proc ntap {x1 x2 y} {
    rect nsd [- $x1 0.085] [- $y 0.205] [+ $x2 0.085] [+ $y 0.205]
    rect li [- $x1 0.085] [- $y 0.165] [+ $x2 0.085] [+ $y 0.165]
    rect nsc [+ $x1 0.4] [- $y 0.085] [- $x2 0.4] [+ $y 0.085]
}

for {set row -1} {$row < 7} {incr row} {
    ntap -$ring_x $ring_x [- [unit_y $row] [/ $row_pitch 2.0]]
}

# sources and dummies to the ring at both ends of every row
for {set row -1} {$row <= 7} {incr row} {
    lassign $track(row$row,VDD) x1 x2 y
    hwire metal2 -$ring_x $ring_x $y 0.28
    stack -$ring_x $y 1 2
    stack $ring_x $y 1 2
}

# steering switches below the array, each bit's pair as strips FP S FN with
# its gate contacts facing the drivers. The half-LSB pair is FN SH VSS in
# the middle.

set switch_bottom 7.6
set fp_y 12.3
set fn_y 12.9
set landing_y 13.5
set order {1 3 5 H 4 2 0}
array set switch_w {5 4 4 2 3 1 2 1 1 1 0 1 H 1}

proc switch_x {bit} {
    return [expr {([lsearch $::order $bit] - 3) * 3.2}]
}

foreach bit $order {
    set x [switch_x $bit]
    set w $switch_w($bit)
    device xsteer$bit $unit $x [expr {$switch_bottom + $w / 2.0 - 0.095}] 0 \
        w $w l 0.35 nf 2 guard 0 topc 0 botc 1
    set right [expr {$bit eq "H" ? "VSS" : "FN"}]
    set left [expr {$bit eq "H" ? "FN" : "FP"}]
    foreach offset {-0.64 0 0.64} net [list $left S$bit $right] {
        set strip [+ $x $offset]
        set top [dict get [list FP $fp_y FN $fn_y S$bit $landing_y VSS $landing_y] $net]
        vwire metal1 $strip [+ $switch_bottom $w] [+ $top 0.16] 0.23
        if {$net in {FP FN}} {
            cut 1 $strip $top
            rect metal1 [- $strip 0.16] [- $top 0.16] [+ $strip 0.16] [+ $top 0.16]
        }
    }
}
foreach net {FP FN} y [list $fp_y $fn_y] {
    hwire metal2 -$ring_x $ring_x $y 0.28
}
pin FP metal2 -$ring_x [- $fp_y 0.14] [- 0.5 $ring_x] [+ $fp_y 0.14]
pin FN metal2 [- $ring_x 0.5] [- $fn_y 0.14] $ring_x [+ $fn_y 0.14]

# drivers, two inverters for each switch pair: a gives the complement and
# b the true level. Gate contacts face each other across the well edge.

set vss_y 1.5
set nfet_bottom 2.6
set gap_y 3.8
set pfet_bottom 4.62
set vdd_y 6.3
set pad_y [- $switch_bottom 0.32]
array set input {5 D5 4 D4 3 D3 2 D2 1 D1 0 D0 H HALF}

foreach bit $order {
    set x [switch_x $bit]
    set net $input($bit)
    foreach stage {a b} gate [list [- $x 0.75] [+ $x 0.75]] {
        device xinv${bit}${stage}_p sky130_fd_pr__pfet_01v8 $gate [+ $pfet_bottom 0.42 -0.095] 0 \
            w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
        device xinv${bit}${stage}_n sky130_fd_pr__nfet_01v8 $gate [+ $nfet_bottom 0.21 0.155] 0 \
            w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
        set source [- $gate 0.22]
        set drain [+ $gate 0.22]
        vwire metal1 $source [+ $pfet_bottom 0.84] $vdd_y 0.23
        vwire metal1 $source $vss_y $nfet_bottom 0.23
        vwire metal1 $gate [+ $nfet_bottom 0.42 0.16] [- $pfet_bottom 0.16] 0.29

        # output from both drains up to the switch gate
        set drain_low [+ $nfet_bottom 0.21]
        set drain_high [+ $pfet_bottom 0.42]
        cut 1 $drain $drain_low
        cut 1 $drain $drain_high
        vwire metal2 $drain [- $drain_low 0.2] [+ $pad_y 0.14] 0.28
        set pad [expr {$stage eq "a" ? $x - 0.32 : $x + 0.32}]
        set end [expr {$stage eq "a" ? $pad + 0.16 : $pad - 0.16}]
        hwire metal2 $drain $end $pad_y 0.28
        cut 1 $pad $pad_y
        rect metal1 [- $pad 0.16] [- $pad_y 0.16] [+ $pad 0.16] [+ $pad_y 0.16]
        foreach y [list $drain_low $drain_high] {
            rect metal1 [- $drain 0.16] [- $y 0.16] [+ $drain 0.16] [+ $y 0.16]
        }
    }

    # input of a from the bottom edge, and the complement into b
    set a [- $x 0.75]
    vwire metal2 [- $a 0.6] 0 [+ $gap_y 0.2] 0.28
    cut 1 [- $a 0.6] $gap_y
    hwire metal1 [- $a 0.76] $a $gap_y 0.23
    rect metal1 [- $a 0.76] [- $gap_y 0.16] [- $a 0.44] [+ $gap_y 0.16]
    pin $net metal2 [- $a 0.74] 0 [- $a 0.46] 0.5
    hwire metal2 [+ $a 0.22] [+ $x 0.1] $gap_y 0.28
    cut 1 [- $x 0.1] $gap_y
    rect metal1 [- $x 0.26] [- $gap_y 0.16] [+ $x 0.06] [+ $gap_y 0.16]
    hwire metal1 [- $x 0.1] [+ $x 0.75] $gap_y 0.23
}

# rails of the drivers, the n well joined to the array's
set rail_x 12.3
ntap -$rail_x $rail_x $vdd_y
rect mcon [- 0.2 $rail_x] [- $vdd_y 0.085] [- $rail_x 0.2] [+ $vdd_y 0.085]
hwire metal1 -$rail_x $rail_x $vdd_y 0.5
rect nwell [- -$rail_x 0.4] 4.0 [+ $rail_x 0.4] $ring_bottom

setbox -$rail_x [- $vss_y 0.085] $rail_x [+ $vss_y 0.085]
sky130::subconn_draw
rect mcon [- 0.2 $rail_x] [- $vss_y 0.085] [- $rail_x 0.2] [+ $vss_y 0.085]
hstrap vss_rail 1 -$rail_x $rail_x $vss_y 0.5
foreach x [list -$rail_x $rail_x] {
    stack $x $vdd_y 1 3 vdd_rail
    stack $x $ring_bottom 1 3 vdd_rail
    vstrap vdd_rail 3 $x $vdd_y $ring_bottom 0.4
}

# half-LSB drain to ground, clear of SH
set x [+ [switch_x H] 0.64]
cut 1 $x $landing_y
rect metal1 [- $x 0.16] [- $landing_y 0.16] [+ $x 0.16] [+ $landing_y 0.16]
hwire metal2 [- $x 0.2] [+ $x 0.86] $landing_y 0.28
stack [+ $x 0.66] $landing_y 2 3
stack [+ $x 0.66] $vss_y 1 3
vwire metal3 [+ $x 0.66] $vss_y $landing_y 0.4

set x -11.8
stack $x $vss_y 1 2 vss_rail
vstrap vss_rail 2 $x 0 $vss_y 0.5
pin VSS metal2 [- $x 0.25] 0 [+ $x 0.25] 0.5

# current sources up to the array, one metal3 bus for each bit over the
# rows that hold it
foreach bit $order {
    set x [switch_x $bit]
    set net S$bit
    set branch [expr {$bit eq "5" ? "bit" : $bit eq "0" ? "unit" : ""}]
    if {$branch eq ""} {
        stack $x $landing_y 1 3
    } else {
        stack $x $landing_y 1 3 $branch
    }
    set high $landing_y
    for {set row 0} {$row <= 6} {incr row} {
        if {[info exists track(row$row,$net)]} {
            set high [max $high [tap_track row$row,$net $x]]
        }
    }
    if {$branch eq ""} {
        vwire metal3 $x $landing_y [+ $high 0.2] 0.4
    } else {
        vstrap $branch 3 $x $landing_y [+ $high 0.2] 0.4
    }
}

# reference diode and every gate on one bus out of the top edge
set x 1.6
set low $ring_top
for {set row 0} {$row <= 6} {incr row} {
    set low [min $low [lindex [riser row$row IDAC $x] 0]]
    if {[info exists track(row$row,IDAC)]} {
        tap_track row$row,IDAC $x
    }
}
vstrap diode 3 $x [- $low 0.2] [+ $ring_top 1.5] 0.4
pin IDAC metal3 [- $x 0.2] [+ $ring_top 1.0] [+ $x 0.2] [+ $ring_top 1.5]

set x -1.6
stack $x $ring_top 1 3 vdd_rail
vstrap vdd_rail 3 $x $ring_top [+ $ring_top 1.5] 0.4
pin VDD metal3 [- $x 0.2] [+ $ring_top 1.0] [+ $x 0.2] [+ $ring_top 1.5]

write_block trim_dac
quit -noprompt
