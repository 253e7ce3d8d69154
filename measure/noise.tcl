source [file join [file dirname [info script]] mixer.tcl]

namespace eval noise {
    variable pi [expr {acos(-1.0)}]
    variable reference_k 290.0

    # blocks of benches/noise.sp by the part of the estimate that counts them
    variable parts {
        xgm rf_gm
        rrfp source
        rrfn source
        xquad switches
        xfold after_quad
        xota after_quad
        xdac after_quad
        xbias after_quad
        xcmp after_quad
        rif after_quad
        rlop bench
        rlon bench
        rglp bench
        rgln bench
    }
}

proc noise::number {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return -code error "$name is not a number: '$value'"
    }
    if {abs($number) == Inf} {
        return -code error "$name is not a finite number: '$value'"
    }
    return $number
}

# the one point of a noise vector, squared into a spectral density
proc noise::density {data name} {
    set values [raw::vector $data $name]
    if {[llength $values] != 1} {
        return -code error "$name holds [llength $values] points, not one frequency"
    }
    set value [number $name [lindex $values 0]]
    if {$value < 0.0} {
        return -code error "$name is negative ($value)"
    }
    return [expr {$value * $value}]
}

# Every generator total in a noise plot is a vector whose name has no other
# vector as its prefix up to a dot or an underscore, because ngspice lists
# each device's total beside its parts (.id, .1overf, _thermal and so on).
proc noise::generators {data} {
    set names {}
    foreach name [dict keys $data] {
        if {[string match onoise?* $name] && $name ne "onoise_spectrum"} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        return -code error "no noise generators in the raw file"
    }
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set totals {}
    foreach name $names {
        set parent 0
        foreach position [regexp -all -inline -indices {[._]} $name] {
            set prefix [string range $name 0 [expr {[lindex $position 0] - 1}]]
            if {[dict exists $known $prefix]} {
                set parent 1
                break
            }
        }
        if {!$parent} {
            lappend totals $name
        }
    }
    return $totals
}

# instance of the bench that a generator belongs to (xfold.xm7, rrfp)
proc noise::instance {generator} {
    if {![regexp {^onoise[._](.+)$} $generator -> body]} {
        return -code error "$generator is not a noise generator"
    }
    set path [split $body .]
    if {[llength $path] > 1 && [string length [lindex $path 0]] == 1} {
        set path [lrange $path 1 end]
    }
    if {[llength $path] >= 3} {
        return [join [lrange $path 0 1] .]
    }
    return [lindex $path 0]
}

proc noise::part {instance} {
    variable parts
    set block [lindex [split $instance .] 0]
    if {![dict exists $parts $block]} {
        return -code error "noise generator of unknown block $instance"
    }
    return [dict get $parts $block]
}

# squared density and flicker share of every instance in a noise plot; the
# instances must add up to the plot's own total within 1 %
proc noise::contributions {data} {
    set result [dict create]
    set sum 0.0
    foreach generator [generators $data] {
        set total [density $data $generator]
        set flicker 0.0
        foreach suffix {.1overf _1overf} {
            if {[dict exists $data $generator$suffix]} {
                set flicker [expr {$flicker + [density $data $generator$suffix]}]
            }
        }
        set name [instance $generator]
        if {[dict exists $result $name]} {
            set total [expr {$total + [dict get $result $name total]}]
            set flicker [expr {$flicker + [dict get $result $name flicker]}]
        }
        dict set result $name [dict create total $total flicker $flicker part [part $name]]
        set sum [expr {$sum + [density $data $generator]}]
    }
    set spectrum [density $data onoise_spectrum]
    if {abs($sum - $spectrum) > 0.01 * $spectrum} {
        return -code error "the generators add up to [format %.4g $sum], the plot's total is [format %.4g $spectrum]"
    }
    return $result
}

# sum of one field over the instances of one part
proc noise::part_sum {contributions part {field total}} {
    set sum 0.0
    dict for {name entry} $contributions {
        if {[dict get $entry part] eq $part} {
            set sum [expr {$sum + [dict get $entry $field]}]
        }
    }
    return $sum
}

# IF density of a current density at one RF sideband, commutated by an
# ideal square wave into the IF transimpedance
proc noise::commutated {current_density transimpedance} {
    variable pi
    return [expr {(2.0 / $pi) ** 2 * $current_density * $transimpedance ** 2}]
}

# IF density of the switches from their drain noise at the crossing, where
# a switching pair's differential current density equals its gate-referred
# density times the crossing gm squared. Over an LO period the pair
# conducts through an average gm of 2I/(pi A): flicker, slow against the LO,
# reaches the IF through that average, while white noise reaches it through
# the average times the crossing gm (16 k T gamma I / (pi A) per pair).
proc noise::switching {white flicker crossing_gm current amplitude transimpedance} {
    variable pi
    if {$crossing_gm <= 0.0 || $amplitude <= 0.0 || $current <= 0.0} {
        return -code error "switch gm, current and LO amplitude must be positive"
    }
    set average [expr {2.0 * $current / ($pi * $amplitude)}]
    set ratio [expr {$average / $crossing_gm}]
    return [expr {($white * $ratio + $flicker * $ratio ** 2) * $transimpedance ** 2}]
}

# single- and double-sideband noise figures from IF densities, with the
# source's share moved from the simulated temperature to 290 K
proc noise::figures {total source_lower source_upper kelvin} {
    variable reference_k
    if {$kelvin <= 0.0 || $source_lower <= 0.0 || $source_upper <= 0.0} {
        return -code error "the source noise and the temperature must be positive"
    }
    set scale [expr {$reference_k / $kelvin}]
    set source [expr {$source_lower + $source_upper}]
    set reference [expr {$total - $source + $scale * $source}]
    if {$reference < $scale * $source} {
        return -code error "the total noise is less than that of the source"
    }
    return [dict create \
        nf_ssb_db [expr {10.0 * log10($reference / ($scale * $source_upper))}] \
        nf_dsb_db [expr {10.0 * log10($reference / ($scale * $source))}]]
}

# "name = value" lines that the deck echoed
proc noise::echoed {text names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            return -code error "the noise deck printed no $name"
        }
        dict set values $name [number $name $value]
    }
    return $values
}

proc noise::nv {density} {
    return [format %.2f [expr {1e9 * sqrt($density)}]]
}

# the IF densities of every part from the deck's log and raw files in run
proc noise::estimate {run kelvin} {
    set channel [open [file join $run noise.log] r]
    set log [read $channel]
    close $channel
    set values [echoed $log {switch_a crossing_gm_s lo_gate_v z_if_ohm gm_rf_s}]
    dict with values {}

    set if_held [contributions [raw::read [file join $run noise_if.raw]]]
    set lower [contributions [raw::read [file join $run noise_lower.raw]]]
    set upper [contributions [raw::read [file join $run noise_upper.raw]]]
    set crossing [contributions [raw::read [file join $run noise_crossing.raw]]]

    set after [part_sum $if_held after_quad]
    set rf_gm [commutated [expr {[part_sum $lower rf_gm] + [part_sum $upper rf_gm]}] $z_if_ohm]
    set source_lower [commutated [part_sum $lower source] $z_if_ohm]
    set source_upper [commutated [part_sum $upper source] $z_if_ohm]
    set flicker [part_sum $crossing switches flicker]
    set white [expr {[part_sum $crossing switches] - $flicker}]
    set switches [switching $white $flicker $crossing_gm_s $switch_a $lo_gate_v $z_if_ohm]
    set total [expr {$after + $rf_gm + $switches + $source_lower + $source_upper}]

    # each instance's IF density in its own part
    set instances [dict create]
    dict for {name entry} $if_held {
        if {[dict get $entry part] eq "after_quad"} {
            dict set instances $name [dict get $entry total]
        }
    }
    foreach sideband [list $lower $upper] {
        dict for {name entry} $sideband {
            if {[dict get $entry part] in {rf_gm source}} {
                set density [commutated [dict get $entry total] $z_if_ohm]
                if {[dict exists $instances $name]} {
                    set density [expr {$density + [dict get $instances $name]}]
                }
                dict set instances $name $density
            }
        }
    }
    dict for {name entry} $crossing {
        if {[dict get $entry part] eq "switches"} {
            set share [dict get $entry flicker]
            dict set instances $name [switching [expr {[dict get $entry total] - $share}] $share \
                $crossing_gm_s $switch_a $lo_gate_v $z_if_ohm]
        }
    }

    variable pi
    return [dict merge [figures $total $source_lower $source_upper $kelvin] [dict create \
        after_quad $after rf_gm $rf_gm switches $switches source [expr {$source_lower + $source_upper}] \
        total $total gain_db [expr {20.0 * log10(2.0 / $pi * $gm_rf_s * $z_if_ohm)}] \
        lo_gate_v $lo_gate_v instances $instances]]
}

# one-sided density of values over a Hann window from t0 to t1, at the bins
# k/(t1 - t0) from low to high, as a list of frequency and density
proc noise::periodogram {times values t0 t1 count low high} {
    variable pi
    set samples [signal::resample $times $values $t0 $t1 $count]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set step [expr {double($t1 - $t0) / $count}]
    set weighted {}
    set power 0.0
    for {set n 0} {$n < $count} {incr n} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
        lappend weighted [expr {$weight * ([lindex $samples $n] - $mean)}]
        set power [expr {$power + $weight * $weight}]
    }
    set first [expr {int(ceil($low * ($t1 - $t0) - 1e-9))}]
    set last [expr {int(floor($high * ($t1 - $t0) + 1e-9))}]
    if {$first < 1 || $last < $first || $last >= $count / 2} {
        return -code error "no bins between $low Hz and $high Hz"
    }
    set result {}
    for {set k $first} {$k <= $last} {incr k} {
        set angle [expr {2.0 * $pi * $k / $count}]
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach value $weighted {
            set real [expr {$real + $value * cos($angle * $n)}]
            set imaginary [expr {$imaginary - $value * sin($angle * $n)}]
            incr n
        }
        lappend result [expr {$k / ($t1 - $t0)}] \
            [expr {2.0 * $step * ($real * $real + $imaginary * $imaginary) / $power}]
    }
    return $result
}

# density of a trrandom source of deviation sigma held for step, at frequency
proc noise::held_density {sigma step frequency} {
    variable pi
    set x [expr {$pi * $frequency * $step}]
    set shape [expr {$x == 0.0 ? 1.0 : (sin($x) / $x) ** 2}]
    return [expr {2.0 * $sigma * $sigma * $step * $shape}]
}

# value of a table of frequency and value at frequency, linearly interpolated
proc noise::interpolate {table frequency} {
    set previous {}
    foreach {f value} $table {
        if {$f >= $frequency} {
            if {$previous eq {}} {
                return $value
            }
            lassign $previous f0 v0
            return [expr {$v0 + ($value - $v0) * ($frequency - $f0) / ($f - $f0)}]
        }
        set previous [list $f $value]
    }
    return -code error "$frequency Hz lies beyond the table"
}

# blocks.spice and the decks in the run folder
proc noise::prepare {root decks} {
    set run [mixer::environment SIGNOFF_DIR]
    set blocks [mixer::core_blocks $root]
    set channel [open [file join $run blocks.spice] w]
    puts -nonewline $channel $blocks
    close $channel
    foreach deck [linsert $decks 0 noise_case.inc] {
        file copy -force [file join $root benches $deck] [file join $run $deck]
    }
    return $run
}

# the temperature of the run, from the .temp line that signoff writes
proc noise::kelvin {} {
    set channel [open [mixer::environment SIGNOFF_HEADER] r]
    set header [read $channel]
    close $channel
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $header -> celsius]} {
        return -code error "the signoff header has no .temp line"
    }
    return [expr {[number temperature $celsius] + 273.15}]
}

proc noise::main {root} {
    set run [prepare $root noise.sp]
    mixer::ngspice $run noise.sp
    set estimate [estimate $run [kelvin]]

    mixer::print [dict create \
        nf_ssb_db [format %.2f [dict get $estimate nf_ssb_db]] \
        nf_dsb_db [format %.2f [dict get $estimate nf_dsb_db]] \
        est_total_nv [nv [dict get $estimate total]] \
        est_after_quad_nv [nv [dict get $estimate after_quad]] \
        est_rf_gm_nv [nv [dict get $estimate rf_gm]] \
        est_switches_nv [nv [dict get $estimate switches]] \
        est_source_nv [nv [dict get $estimate source]] \
        est_gain_db [format %.2f [dict get $estimate gain_db]] \
        est_lo_gate_v [format %.3f [dict get $estimate lo_gate_v]]]

    # largest instances, for the record
    set ranked [lsort -real -decreasing -stride 2 -index 1 [dict get $estimate instances]]
    foreach {name density} [lrange $ranked 0 23] {
        puts "estimate: $name [nv $density] nV/sqrt(Hz) at the IF"
    }
}

if {[info script] eq $::argv0} {
    mixer::run {noise::main [pwd]}
}
