# drawing procedures shared by every block script in layout/: wires, cuts,
# via arrays and straps sized from the block's current table, pins, labels,
# placed kit devices, rows of fingers with their tracks, tap rings and
# resistor ends. All figures are microns on the 5 nm grid.
#
# A block script sets the array `current` (its dc current table in mA) and
# then sources this file; every via array and strap sized for a branch is
# listed in `paths`, which the script writes beside its GDS with write_block
# for layout/current_density.py.

namespace path {::tcl::mathop ::tcl::mathfunc}

# average dc limits at 90 C from the kit's technology lef, per cut by via
# level and per um of width by metal
set cut_limit {0.36 0.29 0.48 0.48}
set strap_limit {0 2.8 2.8 6.8 6.8}
set margin 1.5
set paths {}

# a new top cell, drawn with the design rules off and on the internal grid
proc begin_block {cell} {
    drc off
    snap internal
    cellname create $cell
    load $cell
}

# drawing helpers, all in microns on the 5 nm grid

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc setbox {x1 y1 x2 y2} {
    box values [grid [min $x1 $x2]]um [grid [min $y1 $y2]]um \
        [grid [max $x1 $x2]]um [grid [max $y1 $y2]]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set y [grid $y]
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    set x [grid $x]
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc cut {level x y} {
    set x [grid $x]
    set y [grid $y]
    set half [lindex {0.085 0.13 0.14 0.16 0.59} $level]
    rect [lindex {mcon via1 via2 via3 via4} $level] \
        [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# dc sizing: cuts of a branch at a via level, and the width of its strap
proc cuts_for {branch level} {
    set limit [lindex $::cut_limit $level]
    return [expr {max(1, int(ceil($::current($branch) * $::margin / $limit - 1e-9)))}]
}

proc strap_width {branch metal least} {
    set need [expr {$::current($branch) * $::margin / [lindex $::strap_limit $metal]}]
    return [grid [expr {max($least, ceil($need / 0.01) * 0.01)}]]
}

# array of separate cuts centred on x y, a row along x for h, a column for v
# and a square for g; each array is listed in paths for the density check.
# Returns the half extents of the cuts.
proc via_array {branch level x y {shape h}} {
    set count [cuts_for $branch $level]
    set pitch [lindex {0.36 0.45 0.48 0.52} $level]
    switch $shape {
        h {set columns $count}
        v {set columns 1}
        g {set columns [expr {int(ceil(sqrt($count)))}]}
    }
    set rows [expr {int(ceil($count / double($columns)))}]
    set half [lindex {0.085 0.13 0.14 0.16} $level]
    set spanx [expr {($columns - 1) * $pitch / 2.0}]
    set spany [expr {($rows - 1) * $pitch / 2.0}]
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            cut $level [expr {$x - $spanx + $i * $pitch}] [expr {$y - $spany + $j * $pitch}]
        }
    }
    lappend ::paths [list $branch via $level [grid [expr {$x - $spanx - $half}]] \
        [grid [expr {$y - $spany - $half}]] [grid [expr {$x + $spanx + $half}]] \
        [grid [expr {$y + $spany + $half}]]]
    return [list [expr {$spanx + $half}] [expr {$spany + $half}]]
}

# a strap on a dc path, listed in paths with the box that carries the current
proc hstrap {branch metal x1 x2 y least} {
    set width [strap_width $branch $metal $least]
    hwire metal$metal $x1 $x2 $y $width
    set y [grid $y]
    lappend ::paths [list $branch metal $metal [grid [min $x1 $x2]] [grid [expr {$y - $width / 2.0}]] \
        [grid [max $x1 $x2]] [grid [expr {$y + $width / 2.0}]]]
    return $width
}

proc vstrap {branch metal x y1 y2 least} {
    set width [strap_width $branch $metal $least]
    vwire metal$metal $x $y1 $y2 $width
    set x [grid $x]
    lappend ::paths [list $branch metal $metal [grid [expr {$x - $width / 2.0}]] [grid [min $y1 $y2]] \
        [grid [expr {$x + $width / 2.0}]] [grid [max $y1 $y2]]]
    return $width
}

# via stack, level 0 being local interconnect; the pads meet the minimum
# metal areas. A branch turns every cut into an array sized for it.
proc stack {x y from to {branch ""} {shape h}} {
    set x [grid $x]
    set y [grid $y]
    set reach {0 0}
    for {set level $from} {$level < $to} {incr level} {
        if {$branch eq ""} {
            cut $level $x $y
        } else {
            lassign [via_array $branch $level $x $y $shape] hx hy
            set reach [list [max [lindex $reach 0] $hx] [max [lindex $reach 1] $hy]]
        }
    }
    for {set metal [max $from 1]} {$metal <= $to} {incr metal} {
        set half [expr {[lindex {0 0.32 0.38 0.5 0.5 1.6} $metal] / 2.0}]
        set hx [expr {max($half, [lindex $reach 0] + 0.09)}]
        set hy [expr {max($half, [lindex $reach 1] + 0.09)}]
        rect metal$metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a label on drawn metal that names an inner net in the extraction, so that
# benches can probe it by name
proc tag {name layer x y} {
    setbox [- $x 0.05] [- $y 0.05] [+ $x 0.05] [+ $y 0.05]
    label $name c $layer
}

# kit devices

proc device {name cell cx cy orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
    select cell $name
    switch $orient {
        90 {clockwise 90}
        180 {clockwise 180}
        mirror {sideways}
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [grid [expr {$cx - ($x1 + $x2) * 0.0025}]]um
    move n [grid [expr {$cy - ($y1 + $y2) * 0.0025}]]um
    select clear
}

proc pitch {l} {
    return [expr {max($l, 0.19) + 0.29}]
}

# a generated row of fingers, nodes naming its nf + 1 strips and gates its nf
# gates. "-" leaves one unconnected and "=" ties a dummy gate in metal1 to the
# strips beside it, which must be of the same net. Further arguments go to the
# kit's generator.
proc fingers {row name cell w l cx cy nodes gates args} {
    set nf [llength $gates]
    device $name $cell $cx $cy 0 w $w l $l nf $nf guard 0 {*}$args
    set p [pitch $l]
    select cell $name
    set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]
    select clear
    set wells [expr {[string match *pfet* $cell] ? 0.36 : 0}]

    # a single short finger comes with its contacts nearer the gate
    if {$nf == 1} {
        set p [expr {$width - 0.29 - $wells}]
    }
    if {abs($width - $nf * $p - 0.29 - $wells) > 0.006} {
        error "$name: finger pitch is not [grid $p] um"
    }
    set reach [expr {$w / 2.0 + ([string match *nfet* $cell] ? 0.275 : 0.32)}]
    set padhalf [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
    set alternate [expr {$l < 0.26 && $nf > 1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nodes $k]
        if {$net ne "-"} {
            lappend ::strips($row) [list $net [expr {$cx + ($k - $nf / 2.0) * $p}]]
        }
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx + ($i - ($nf - 1) / 2.0) * $p}]
        if {$alternate} {
            set levels [expr {$i % 2 ? $cy + $reach : $cy - $reach}]
        } else {
            set levels [list [expr {$cy + $reach}] [expr {$cy - $reach}]]
        }
        set net [lindex $gates $i]
        foreach level $levels {
            if {$net eq "="} {
                rect metal1 [expr {$x - $p / 2.0 - 0.115}] [expr {$cy - $w / 2.0}] \
                    [expr {$x + $p / 2.0 + 0.115}] [expr {$cy + $w / 2.0}]
                rect metal1 [expr {$x - $padhalf}] $cy [expr {$x + $padhalf}] $level
            } elseif {$net ne "-"} {
                lappend ::pads($row) [list $net $x $level]
            }
        }
    }
}

# a dummy row end whose strips are joined in metal1 out to the guard ring
proc dummy {row name cell w l cx cy nf ring} {
    fingers $row $name $cell $w $l $cx $cy [lrepeat [+ $nf 1] -] [lrepeat $nf =]
    set half [expr {$nf * [pitch $l] / 2.0 + 0.115}]
    rect metal1 [min [- $cx $half] $ring] [expr {$cy - $w / 2.0}] \
        [max [+ $cx $half] $ring] [expr {$cy + $w / 2.0}]
}

# source and drain tracks in metal2, spec being net {y width}; net/name gives
# a net a second track
proc strip_tracks {row spec} {
    foreach {net track} $spec {
        lassign $track y width
        set xs {}
        foreach strip $::strips($row) {
            lassign $strip name x
            if {$name eq [lindex [split $net /] 0]} {
                cut 1 $x $y
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                lappend xs $x
            }
        }
        set x1 [expr {[min {*}$xs] - 0.3}]
        set x2 [expr {[max {*}$xs] + 0.3}]
        hwire metal2 $x1 $x2 $y $width
        set ::track($row,$net) [list $x1 $x2 $y]
    }
}

# gate tracks in metal2 along each row of gate contacts, top and bottom
# listing the nets nearest first. The farther tracks are reached on metal1
# stubs.
proc gate_tracks {row cy top bottom {step 0.5}} {
    set levels [lsort -real -unique [lmap pad $::pads($row) {lindex $pad 2}]]
    foreach level $levels {
        set up [expr {$level > $cy}]
        set here [lsort -unique [lmap pad $::pads($row) {
            if {[lindex $pad 2] != $level} continue
            lindex $pad 0
        }]]
        set j 0
        foreach net [expr {$up ? $top : $bottom}] {
            if {$net ni $here} continue
            set y [expr {$level + ($up ? 1 : -1) * $j * $step}]
            set xs {}
            foreach pad $::pads($row) {
                lassign $pad name x padlevel
                if {$name ne $net || $padlevel != $level} continue
                if {$j > 0} {
                    rect metal1 [expr {$x - 0.13}] $level [expr {$x + 0.13}] $y
                }
                cut 1 $x $y
                hwire metal1 [expr {$x - 0.18}] [expr {$x + 0.18}] $y 0.26
                lappend xs $x
            }
            set x1 [expr {[min {*}$xs] - 0.3}]
            set x2 [expr {[max {*}$xs] + 0.3}]
            hwire metal2 $x1 $x2 $y 0.28
            set ::track($row,$net,[expr {$up ? "top" : "bottom"}]) [list $x1 $x2 $y]
            incr j
        }
    }
}

# extend a track to x and drop a via2 on it there, or an array along the
# track sized for a branch
proc tap_track {key x {branch ""}} {
    lassign $::track($key) x1 x2 y
    set reach 0.2
    if {$branch ne ""} {
        set reach [expr {[cuts_for $branch 2] * 0.24 + 0.1}]
    }
    if {$x < $x1 + $reach} {
        hwire metal2 [expr {$x - $reach}] $x1 $y 0.28
    }
    if {$x > $x2 - $reach} {
        hwire metal2 $x2 [expr {$x + $reach}] $y 0.28
    }
    if {$branch eq ""} {
        cut 2 $x $y
    } else {
        lassign [via_array $branch 2 $x $y h] hx
        rect metal3 [expr {$x - $hx - 0.06}] [expr {$y - 0.2}] [expr {$x + $hx + 0.06}] [expr {$y + 0.2}]
    }
    return $y
}

# tap every gate track of a net at x and join them in metal3
proc riser {row net x} {
    set ys {}
    foreach side {top bottom} {
        if {[info exists ::track($row,$net,$side)]} {
            lappend ys [tap_track $row,$net,$side $x]
        }
    }
    vwire metal3 $x [expr {[min {*}$ys] - 0.2}] [expr {[max {*}$ys] + 0.2}] 0.4
    return [list [min {*}$ys] [max {*}$ys]]
}

# tap ring on the centre line of the box, with metal1 all round
proc ring {x1 y1 x2 y2 kind} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$ax - 0.115}] [expr {$ay - 0.115}] [expr {$bx + 0.115}] [expr {$by + 0.115}]
    }
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
}

# one end of body k of a generated resistor, end 1 being the top before rotation
proc res_end {cx cy orient w l nx k end} {
    set x [expr {($k - ($nx - 1) / 2.0) * ($w + 0.48)}]
    set y [expr {$end * (($l - 0.16) / 2.0 + 1.0775)}]
    if {$orient == 90} {
        return [list [expr {$cx + $y}] [expr {$cy - $x}]]
    }
    return [list [expr {$cx + $x}] [expr {$cy + $y}]]
}

# half width and half length of the guard ring of a generated resistor, on
# the centre line of its contacts
proc res_ring {w l nx} {
    return [list [expr {($nx - 1) / 2.0 * ($w + 0.48) + $w / 2.0 + 0.565}] \
        [expr {($l - 0.16) / 2.0 + 2.725}]]
}

proc resistor {name width cx cy orient l nx} {
    device $name sky130_fd_pr__res_high_po_$width $cx $cy $orient l $l nx $nx
}

# both ends of the two outer bodies of a generated resistor turned through 90
# degrees, its dummies, to the guard ring beside each
proc res_dummies {cx cy w l nx width} {
    set across [lindex [res_ring $w $l $nx] 0]
    foreach k [list 0 [expr {$nx - 1}]] side {1 -1} {
        foreach end {-1 1} {
            lassign [res_end $cx $cy 90 $w $l $nx $k $end] x y
            set ring [expr {$cy + $side * $across}]
            vwire metal1 $x $y $ring $width
            stack $x $ring 0 1
        }
    }
}

# resistor end to metal "to"
proc res_stack {cx cy orient w l nx k end to {branch ""} {shape h}} {
    lassign [res_end $cx $cy $orient $w $l $nx $k $end] x y
    stack $x $y 1 $to $branch $shape
    return [list $x $y]
}

# the GDS and the list of dc paths of the cell being drawn
proc write_block {cell} {
    file mkdir build/layout
    gds write build/layout/$cell.gds
    set out [open build/layout/$cell.paths w]
    puts $out [join $::paths \n]
    close $out
}
