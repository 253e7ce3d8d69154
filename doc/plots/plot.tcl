# shared steps of the datasheet plots

set plot_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $plot_root measure raw.tcl]
source [file join $plot_root measure signal.tcl]

namespace eval plot {}

# run folder and output file from the command line
proc plot::arguments {usage} {
    global argv
    if {[llength $argv] != 2} {
        return -code error "usage: tclsh [info script] $usage OUTPUT.png"
    }
    lassign $argv folder output
    if {![file isdirectory $folder]} {
        return -code error "run folder $folder not found"
    }
    return [list $folder $output]
}

# named data blocks, then the plot commands, through one gnuplot process
proc plot::gnuplot {output blocks commands} {
    set script "set terminal pngcairo size 720,440 font 'DejaVu Sans,9' noenhanced\n"
    append script "set output '[file normalize $output].part'\n"
    dict for {name rows} $blocks {
        append script "\$$name << EOD\n"
        foreach row $rows {
            append script [join $row " "] \n
        }
        append script "EOD\n"
    }
    append script $commands "\nunset output\n"
    if {[catch {exec gnuplot << $script} message]} {
        file delete $output.part
        return -code error "gnuplot failed: $message"
    }
    if {![file exists $output.part] || [file size $output.part] == 0} {
        return -code error "gnuplot wrote no image"
    }
    file rename -force $output.part $output
}

# means over consecutive bins of width from t0, by the trapezoid rule in one
# pass, as rows of bin centre and mean
proc plot::bin_means {times values t0 t1 width} {
    signal::check_window $times $t0 $t1
    set count [expr {int(floor(($t1 - $t0) / $width + 1e-9))}]
    if {$count < 1} {
        return -code error "no whole bin of $width s between $t0 and $t1"
    }
    set rows {}
    set bin 0
    set area 0.0
    set edge [expr {$t0 + $width}]
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $t0 && $t > $previous_t} {
            set a [expr {max($previous_t, $t0)}]
            while {$bin < $count} {
                set b [expr {min($t, $edge)}]
                set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
                set va [expr {$previous_v + $slope * ($a - $previous_t)}]
                set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
                if {$t < $edge} {
                    break
                }
                lappend rows [list [expr {$edge - 0.5 * $width}] [expr {$area / $width}]]
                incr bin
                set area 0.0
                set a $edge
                set edge [expr {$t0 + ($bin + 1) * $width}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    if {[llength $rows] != $count} {
        return -code error "[llength $rows] of $count bins filled"
    }
    return $rows
}

# runs body and exits non-zero with its message when it fails
proc plot::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
