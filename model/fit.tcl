# parameters of the real-number model from the block benches

namespace eval fit {
    variable pi 3.141592653589793
}

proc fit::number {name value} {
    if {![string is double -strict $value] || $value != $value} {
        return -code error "$name is not a number: '$value'"
    }
    return $value
}

proc fit::numbers {name values} {
    foreach value $values {
        number $name $value
    }
    return $values
}

# least-squares line through (x, y), as {slope intercept}
proc fit::line {xs ys} {
    numbers x $xs
    numbers y $ys
    set count [llength $xs]
    if {$count != [llength $ys]} {
        return -code error "[llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 2} {
        return -code error "a line needs two points, got $count"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        return -code error "all x values are equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# pair transfer i = GM v - G3 v^3 from the fundamental current at each
# amplitude, whose ratio to the amplitude is GM - 3/4 G3 A^2
proc fit::pair {amplitudes currents} {
    numbers amplitude $amplitudes
    numbers current $currents
    set squares {}
    set ratios {}
    foreach amplitude $amplitudes current $currents {
        if {$amplitude <= 0.0 || $current <= 0.0} {
            return -code error "pair amplitude $amplitude V and current $current A must be positive"
        }
        lappend squares [expr {$amplitude * $amplitude}]
        lappend ratios [expr {$current / $amplitude}]
    }
    lassign [line $squares $ratios] slope gm
    if {$gm <= 0.0} {
        return -code error "pair transconductance $gm S is not positive"
    }
    return [dict create GM $gm G3 [expr {-4.0 * $slope / 3.0}]]
}

# the quad's share of (2/pi) GM, from the conversion transconductance
proc fit::efficiency {conversion gm} {
    variable pi
    number conversion $conversion
    number gm $gm
    if {$conversion <= 0.0 || $gm <= 0.0} {
        return -code error "conversion $conversion S and pair $gm S must be positive"
    }
    set eta [expr {$conversion * $pi / (2.0 * $gm)}]
    if {$eta > 1.0} {
        return -code error "switching efficiency $eta above 1: the quad cannot add gain"
    }
    return $eta
}

# single pole from the phase lag between two frequencies, and the DC
# transimpedance from the magnitude at the lower one
proc fit::load {low_hz low_ohm low_rad if_hz if_rad} {
    variable pi
    foreach name {low_hz low_ohm low_rad if_hz if_rad} {
        number $name [set $name]
    }
    if {$low_hz <= 0.0 || $if_hz <= $low_hz || $low_ohm <= 0.0} {
        return -code error "load needs 0 < $low_hz < $if_hz Hz and a positive transimpedance"
    }
    set lag [expr {atan2(sin($low_rad - $if_rad), cos($low_rad - $if_rad))}]
    if {$lag <= 0.0 || $lag >= $pi / 2.0} {
        return -code error "phase lag [format %.4f $lag] rad between $low_hz and $if_hz Hz is not that of one pole"
    }

    # atan(w_if tau) - atan(w_low tau) rises with tau up to its peak at
    # tau = 1 / sqrt(w_low w_if), so the root lies below that
    set w_low [expr {2.0 * $pi * $low_hz}]
    set w_if [expr {2.0 * $pi * $if_hz}]
    set lower 0.0
    set upper [expr {1.0 / sqrt($w_low * $w_if)}]
    if {atan($w_if * $upper) - atan($w_low * $upper) < $lag} {
        return -code error "phase lag [format %.4f $lag] rad is more than one pole gives"
    }
    for {set k 0} {$k < 200} {incr k} {
        set tau [expr {($lower + $upper) / 2.0}]
        if {atan($w_if * $tau) - atan($w_low * $tau) < $lag} {
            set lower $tau
        } else {
            set upper $tau
        }
    }
    set tau [expr {($lower + $upper) / 2.0}]
    return [dict create RL [expr {$low_ohm * hypot(1.0, $w_low * $tau)}] TAU $tau]
}

# clip levels from the DC sweep of the differential current drawn from the
# fold nodes. FOLD is one side's cascode current at zero input, which the
# drawn current can at most take away. SWING is the differential output,
# from its value at zero input, where the sweep's slope has fallen to half
# of its first value: the other side's cascode then has no headroom left,
# or the first side's current has run out.
proc fit::clip {drawn outputs cascode} {
    numbers drawn $drawn
    numbers output $outputs
    numbers cascode $cascode
    set count [llength $drawn]
    if {[llength $outputs] != $count || [llength $cascode] != $count} {
        return -code error "sweep vectors of unequal length"
    }
    if {$count < 3 || [lindex $drawn 0] != 0.0} {
        return -code error "the sweep must start at zero drawn current and hold three points"
    }
    set fold [lindex $cascode 0]
    if {$fold <= 0.0} {
        return -code error "cascode current $fold A at zero input is not positive"
    }

    set first ""
    set offset [lindex $outputs 0]
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {[lindex $drawn $k] - [lindex $drawn [expr {$k - 1}]]}]
        if {$step <= 0.0} {
            return -code error "the sweep's drawn current must rise"
        }
        set slope [expr {([lindex $outputs $k] - [lindex $outputs [expr {$k - 1}]]) / $step}]
        if {$first eq ""} {
            if {$slope == 0.0} {
                return -code error "the output does not follow the drawn current"
            }
            set first $slope
        } elseif {$slope / $first < 0.5} {
            return [dict create FOLD $fold SWING [expr {abs([lindex $outputs [expr {$k - 1}]] - $offset)}]]
        }
    }
    return -code error "the sweep ends before the output clips"
}

# offset against the code, a line through the codes run, and the half-LSB step
proc fit::trim {codes offsets half_offset} {
    numbers code $codes
    numbers offset $offsets
    number "half-LSB offset" $half_offset
    lassign [line [lmap code $codes {expr {$code - 32}}] $offsets] lsb offset
    if {$lsb == 0.0} {
        return -code error "the trim code does not move the offset"
    }
    set index [lsearch -exact -real $codes 32]
    if {$index < 0} {
        return -code error "no offset at code 100000"
    }
    set measured [lindex $offsets $index]
    return [dict create OFFSET $offset LSB $lsb HALF_STEP [expr {$half_offset - $measured}]]
}

# where the comparator's ramp must go, from DEC read high (1) or low (0) at
# the ramp's foot, top and end: 0 when DEC switched both ways within it, -1
# when DEC was high throughout, so the offset lies below, and 1 when it was low
proc fit::ramp_move {foot top end} {
    set levels ""
    foreach name {foot top end} {
        set value [set $name]
        if {![string is double -strict $value] || ($value != 0.0 && $value != 1.0)} {
            return -code error "DEC at the ramp's $name is neither 0 nor 1: '$value'"
        }
        append levels [expr {$value == 1.0 ? 1 : 0}]
    }
    switch -- $levels {
        010 { return 0 }
        111 { return -1 }
        000 { return 1 }
    }
    return -code error "DEC read $foot, $top and $end at the ramp's foot, top and end, which no offset gives"
}

# available power of a matched 100 ohm source with this peak pin voltage
proc fit::dbm {amplitude} {
    return [expr {10.0 * log10($amplitude * $amplitude / 200.0 / 1e-3)}]
}

proc fit::amplitude {dbm} {
    return [expr {sqrt(200.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# input power where the gain has fallen 1 dB below that of the first
# point, by linear interpolation between the two points about it
proc fit::compression {powers gains} {
    numbers power $powers
    numbers gain $gains
    if {[llength $powers] != [llength $gains] || [llength $powers] < 2} {
        return -code error "compression needs two or more equal-length points"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set k 1} {$k < [llength $powers]} {incr k} {
        set g1 [lindex $gains $k]
        if {$g1 <= $target} {
            set p0 [lindex $powers [expr {$k - 1}]]
            set p1 [lindex $powers $k]
            set g0 [lindex $gains [expr {$k - 1}]]
            return [expr {$p0 + ($p1 - $p0) * ($g0 - $target) / ($g0 - $g1)}]
        }
    }
    return -code error "gain falls by less than 1 dB up to [lindex $powers end] dBm"
}

# the override list that the model's testbenches include
proc fit::parameters {values {origin "one corner"}} {
    set text "// written by model/model.tcl from the block benches of $origin\n"
    foreach name {GM G3 ETA RL TAU FOLD SWING OFFSET LSB HALF_STEP CMP_OFFSET} {
        if {![dict exists $values $name]} {
            return -code error "no value for $name"
        }
        number $name [dict get $values $name]
        append text [format "        .%-10s (%.6e),\n" $name [dict get $values $name]]
    }
    return $text
}

# worst difference in percent between written parameters and a new fit; the
# offsets are taken against the LSB where they are smaller, because a few
# microvolts of comparator offset are not a share of anything
proc fit::written_error {text values} {
    set worst 0.0
    set lsb [expr {abs([dict get $values LSB])}]
    foreach name {GM G3 ETA RL TAU FOLD SWING OFFSET LSB HALF_STEP CMP_OFFSET} {
        if {![regexp -line "^\\s*\\.$name\\s+\\((\\S+)\\),?\\s*$" $text -> written]} {
            return -code error "no $name in the written parameters"
        }
        number $name $written
        set fitted [dict get $values $name]
        set scale [expr {abs($fitted)}]
        if {$name in {OFFSET CMP_OFFSET}} {
            set scale [expr {max($scale, $lsb)}]
        }
        set error [expr {100.0 * abs($written - $fitted) / $scale}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}
