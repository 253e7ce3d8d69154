source [file join [file dirname [info script]] plot.tcl]

namespace eval calibration {
    variable lo_hz 2.45e9
}

proc calibration::main {} {
    variable lo_hz
    lassign [plot::arguments RUN_FOLDER] folder output
    set data [raw::read [file join $folder cal.raw]]
    set time [raw::vector $data time]
    set half [expr {[lindex [raw::vector $data v(vdd)] end] / 2.0}]

    # The offset is averaged over five LO periods to remove the LO ripple.
    set width [expr {5.0 / $lo_hz}]
    set end [lindex $time end]
    set count [expr {int(floor($end / $width))}]
    set stop [expr {$count * $width}]
    set offset [signal::difference [raw::vector $data v(ifp)] [raw::vector $data v(ifn)]]
    set offset_rows {}
    foreach row [plot::bin_means $time $offset 0.0 $stop $width] {
        lassign $row centre mean
        lappend offset_rows [list [expr {1e6 * $centre}] [expr {1e3 * $mean}]]
    }

    # trim code at the start of every bin
    set bits {}
    foreach bit {5 4 3 2 1 0} {
        lappend bits [signal::resample $time [raw::vector $data v(trim$bit)] 0.0 $stop $count]
    }
    set code_rows {}
    for {set k 0} {$k < $count} {incr k} {
        set code 0
        foreach levels $bits {
            set code [expr {2 * $code + ([lindex $levels $k] > $half)}]
        }
        lappend code_rows [list [expr {1e6 * $k * $width}] $code]
    }
    set final_code [lindex $code_rows end 1]

    set release [lindex [signal::rising $time [raw::vector $data v(rst_n)] $half] 0]
    set done [lindex [signal::rising $time [raw::vector $data v(done)] $half] 0]
    if {$release eq "" || $done eq ""} {
        return -code error "RST_N or DONE never rises in $folder/cal.raw"
    }
    puts [format "release %.1f ns, done %.1f ns, final code %d" [expr {1e9 * $release}] [expr {1e9 * $done}] $final_code]

    plot::gnuplot $output [dict create offset $offset_rows code $code_rows] [string map [list \
        @RELEASE@ [expr {1e6 * $release}] \
        @DONE@ [expr {1e6 * $done}] \
        @RELEASE_NS@ [format %.0f [expr {1e9 * $release}]] \
        @DONE_NS@ [format %.0f [expr {1e9 * $done}]] \
        @END@ [expr {1e6 * $stop}] \
        @CODE@ $final_code] {
set multiplot layout 2,1 margins 0.1,0.97,0.1,0.93 spacing 0,0.06
set grid
set key off
set xrange [0:@END@]
set arrow 1 from @RELEASE@,graph 0 to @RELEASE@,graph 1 nohead dt 2 lc rgb '#b03030'
set arrow 2 from @DONE@,graph 0 to @DONE@,graph 1 nohead dt 2 lc rgb '#b03030'
set label 1 'RST_N high, @RELEASE_NS@ ns' at @RELEASE@,graph 0.92 left offset 0.5,0 tc rgb '#b03030'
set label 2 'DONE high, @DONE_NS@ ns' at @DONE@,graph 0.92 right offset -0.5,0 tc rgb '#b03030'

set title 'differential IF offset and trim code'
set format x ''
set ylabel 'IFP - IFN (mV)'
set yrange [-60:80]
set ytics 20
plot $offset using 1:2 with lines lw 1.5 lc rgb '#1f5fa8'

unset title
unset label 1
unset label 2
set format x '%g'
set xlabel 'time (us)'
set ylabel 'TRIM[5:0]'
set yrange [0:64]
set ytics 0,8,64
set label 3 'code @CODE@' at @END@,@CODE@ right offset -0.5,-1
plot $code using 1:2 with steps lw 1.5 lc rgb '#1f5fa8'
unset multiplot
}]
}

plot::run calibration::main
