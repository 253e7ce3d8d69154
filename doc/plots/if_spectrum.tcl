source [file join [file dirname [info script]] plot.tcl]
package require math::fourier

namespace eval spectrum {
    variable window {500e-9 1000e-9}
    variable samples 65536
    variable bin_hz 2.0e6
}

# rms amplitude of every bin of IFP - IFN over the window, in dBV; every tone
# of the gain case is a whole number of 2 MHz bins, so no taper is applied
proc spectrum::levels {data} {
    variable window
    variable samples
    lassign $window t0 t1
    set time [raw::vector $data time]
    set values [signal::difference [raw::vector $data v(ifp)] [raw::vector $data v(ifn)]]
    set bins [math::fourier::dft [signal::resample $time $values $t0 $t1 $samples]]

    set levels {}
    set k 0
    foreach bin [lrange $bins 0 [expr {$samples / 2}]] {
        lassign $bin real imaginary
        set amplitude [expr {hypot($real, $imaginary) / $samples}]
        if {$k > 0} {
            set amplitude [expr {sqrt(2.0) * $amplitude}]
        }
        lappend levels [expr {20.0 * log10(max($amplitude, 1e-15))}]
        incr k
    }
    return $levels
}

proc spectrum::main {} {
    variable bin_hz
    lassign [plot::arguments RUN_FOLDER] folder output
    set levels [levels [raw::read [file join $folder gain.raw]]]

    # IF band from DC, and a wide view on a log scale
    set low {}
    for {set k 0} {$k <= 25} {incr k} {
        lappend low [list [expr {$k * $bin_hz / 1e6}] [lindex $levels $k]]
    }
    set wide {}
    for {set k 1} {$k <= 10000} {incr k} {
        lappend wide [list [expr {$k * $bin_hz / 1e9}] [lindex $levels $k]]
    }

    set tones [dict create IF 1 "IF 3rd" 3 LO 1225 RF 1226 "LO+RF" 2451]
    set levels_of [dict create]
    dict for {name k} $tones {
        set level [lindex $levels $k]
        dict set levels_of $name [format %.1f $level]
        puts [format "%-7s %9.4f GHz %7.1f dBV" $name [expr {$k * $bin_hz / 1e9}] $level]
    }

    plot::gnuplot $output [dict create low $low wide $wide] [string map [list \
        @IF@ [dict get $levels_of IF] \
        @THIRD@ [dict get $levels_of "IF 3rd"] \
        @LO@ [dict get $levels_of LO] \
        @RF@ [dict get $levels_of RF] \
        @SUM@ [dict get $levels_of LO+RF]] {
set multiplot layout 2,1
set grid
set ylabel 'IFP - IFN (dBV rms)'
set yrange [-200:0]
set ytics 40
set key off
set style arrow 1 nohead lw 2 lc rgb '#1f5fa8'
set style arrow 2 nohead lw 1 lc rgb '#1f5fa8'

set title 'IF band, 2 MHz bins'
set xlabel 'frequency (MHz)'
set xrange [-1:51]
set xtics 0,4,48
set label 1 'IF @IF@ dBV' at 2,@IF@ left offset 1,0
set label 2 '3rd harmonic @THIRD@ dBV' at 6,@THIRD@ left offset 1,0.5
plot $low using 1:(-200):(0):($2 + 200) with vectors arrowstyle 1, \
     $low using 1:2 with points pt 7 ps 0.5 lc rgb '#1f5fa8'
unset label 1
unset label 2

set title 'wide view, 2 MHz to 20 GHz'
set xlabel 'frequency (GHz)'
set logscale x
set xrange [0.002:20]
set xtics ('0.002' 0.002, '0.01' 0.01, '0.1' 0.1, '1' 1, '2.45' 2.45, '4.9' 4.9, '9.8' 9.8, '20' 20)
set label 3 'LO @LO@ dBV, RF @RF@ dBV' at 2.45,-75 right offset -1,0
set label 4 'LO+RF @SUM@ dBV' at 4.9,-45 right offset -1,0
plot $wide using 1:(-200):(0):($2 + 200) with vectors arrowstyle 2
unset multiplot
}]
}

plot::run spectrum::main
