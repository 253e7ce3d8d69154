# waveform arithmetic on the time and value lists of a raw file

namespace eval signal {
    variable pi [expr {acos(-1.0)}]
}

proc signal::check_window {times t0 t1} {
    if {$t1 <= $t0} {
        return -code error "empty window $t0 to $t1"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        return -code error "window $t0 to $t1 lies outside the simulated time"
    }
}

proc signal::difference {first second} {
    if {[llength $first] != [llength $second]} {
        return -code error "vectors of unequal length"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# values at t0 + k*(t1 - t0)/count, k = 0 .. count-1, by linear interpolation
proc signal::resample {times values t0 t1 count} {
    check_window $times $t0 $t1
    set step [expr {double($t1 - $t0) / $count}]
    set result {}
    set last [expr {[llength $times] - 1}]
    set j 0
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$t0 + $k * $step}]
        while {$j < $last - 1 && [lindex $times [expr {$j + 1}]] <= $t} {
            incr j
        }
        set ta [lindex $times $j]
        set tb [lindex $times [expr {$j + 1}]]
        set va [lindex $values $j]
        set vb [lindex $values [expr {$j + 1}]]
        if {$tb == $ta} {
            lappend result $vb
        } else {
            lappend result [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return $result
}

# amplitude and phase (radians, against t = 0) of the cosine at frequency,
# by a DFT over a window that must hold a whole number of its periods
proc signal::tone {times values frequency t0 t1 {count 40000}} {
    variable pi
    set periods [expr {$frequency * ($t1 - $t0)}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        return -code error "window $t0 to $t1 holds [format %.4f $periods] periods of $frequency Hz, not a whole number"
    }
    set samples [resample $times $values $t0 $t1 $count]
    set step [expr {double($t1 - $t0) / $count}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach x $samples {
        set angle [expr {2.0 * $pi * $frequency * ($t0 + $k * $step)}]
        set real [expr {$real + $x * cos($angle)}]
        set imaginary [expr {$imaginary - $x * sin($angle)}]
        incr k
    }
    set real [expr {2.0 * $real / $count}]
    set imaginary [expr {2.0 * $imaginary / $count}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real)}]]
}

proc signal::wrap_degrees {angle} {
    set angle [expr {fmod($angle + 180.0, 360.0)}]
    if {$angle < 0} {
        set angle [expr {$angle + 360.0}]
    }
    return [expr {$angle - 180.0}]
}

# time average by the trapezoid rule, ends interpolated
proc signal::mean {times values t0 t1} {
    check_window $times $t0 $t1
    set area 0.0
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $t0 && $previous_t < $t1} {
            set a [expr {max($previous_t, $t0)}]
            set b [expr {min($t, $t1)}]
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / ($t1 - $t0)}]
}

# means over consecutive windows of one period each from t0, as many as
# the run holds whole, by the trapezoid rule in a single pass
proc signal::period_means {times values t0 period} {
    check_window $times $t0 [expr {$t0 + $period}]
    set result {}
    set count 0
    set edge [expr {$t0 + $period}]
    set area 0.0
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $previous_t && $t > $t0} {
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set a [expr {max($previous_t, $t0)}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            while {$edge <= $t} {
                set vb [expr {$previous_v + $slope * ($edge - $previous_t)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($edge - $a)}]
                lappend result [expr {$area / $period}]
                set area 0.0
                set a $edge
                set va $vb
                incr count
                set edge [expr {$t0 + ($count + 1) * $period}]
            }
            set area [expr {$area + 0.5 * ($va + $v) * ($t - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

proc signal::minimum {times values t0 t1} {
    check_window $times $t0 $t1
    set result ""
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1 && ($result eq "" || $v < $result)} {
            set result $v
        }
    }
    return $result
}

# last value at or before time
proc signal::at {times values time} {
    set result ""
    foreach t $times v $values {
        if {$t > $time} {
            break
        }
        set result $v
    }
    if {$result eq ""} {
        return -code error "no sample at or before $time"
    }
    return $result
}

# times where values cross level going up, linearly interpolated
proc signal::rising {times values level} {
    set result {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $previous_v < $level && $v >= $level} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# the name and value of the least entry of a name -> value dict
proc signal::least {entries} {
    if {[dict size $entries] == 0} {
        return -code error "nothing to compare"
    }
    set best ""
    dict for {name value} $entries {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}
