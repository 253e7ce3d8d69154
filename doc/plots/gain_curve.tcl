source [file join [file dirname [info script]] plot.tcl]
source [file join $plot_root model fit.tcl]

namespace eval curve {}

# rf_dbm, model_gain_db and transistor_gain_db, the last empty where no
# transistor run was made
proc curve::read {path} {
    if {![file exists $path]} {
        return -code error "$path not found"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "rf_dbm,model_gain_db,transistor_gain_db"} {
        return -code error "$path: unexpected header '[lindex $lines 0]'"
    }
    set model {}
    set transistor {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            return -code error "$path: bad line '$line'"
        }
        lassign $fields power model_db transistor_db
        fit::number "RF power in $path" $power
        fit::number "model gain in $path" $model_db
        lappend model [list $power $model_db]
        if {$transistor_db ne ""} {
            fit::number "transistor gain in $path" $transistor_db
            lappend transistor [list $power $transistor_db]
        }
    }
    if {[llength $model] < 2 || [llength $transistor] < 1} {
        return -code error "$path holds too few points"
    }
    return [list $model $transistor]
}

proc curve::main {} {
    lassign [plot::arguments RUN_FOLDER] folder output
    lassign [read [file join $folder gain_curve.csv]] model transistor

    # model compression from -30 dBm, as the model bench takes it
    set powers {}
    set gains {}
    foreach row $model {
        lassign $row power gain
        if {$power >= -30} {
            lappend powers $power
            lappend gains $gain
        }
    }
    set ip1db [fit::compression $powers $gains]
    set reference [expr {[lindex $gains 0] - 1.0}]
    puts [format "model input P1dB %.2f dBm" $ip1db]

    plot::gnuplot $output [dict create model $model transistor $transistor] [string map [list \
        @IP1DB@ $ip1db \
        @IP1DB_TEXT@ [format %.1f $ip1db] \
        @REFERENCE@ $reference] {
set grid
set key bottom left box opaque
set title 'conversion gain against RF power, typical corner'
set xlabel 'RF power available from the 100 ohm source (dBm)'
set ylabel 'conversion gain (dB)'
set xrange [-40:0]
set xtics 5
set arrow 1 from -40,@REFERENCE@ to 0,@REFERENCE@ nohead dt 2 lc rgb '#808080'
set arrow 2 from @IP1DB@,graph 0 to @IP1DB@,graph 1 nohead dt 2 lc rgb '#808080'
set label 1 'model P1dB @IP1DB_TEXT@ dBm' at @IP1DB@,graph 0.95 left offset 0.5,0
plot $model using 1:2 with lines lw 2 lc rgb '#1f5fa8' title 'model (Icarus)', \
     $transistor using 1:2 with points pt 7 ps 1.2 lc rgb '#c04020' title 'transistors (ngspice, schematic core)'
}]
}

plot::run curve::main
