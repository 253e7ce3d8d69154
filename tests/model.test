package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# pair transfer i = 5 mS v - 0.2 A/V^3 v^3, fundamental 5m A - 0.15 A^3
set amplitudes {0.014 0.045 0.080}
set currents [lmap a $amplitudes {expr {5e-3 * $a - 0.15 * $a * $a * $a}}]

test pair-1 {a known cubic pair gives its gm and cubic term back} -body {
    set pair [fit::pair $amplitudes $currents]
    list [near [dict get $pair GM] 5e-3 1e-9] [near [dict get $pair G3] 0.2 1e-6]
} -result {1 1}

test pair-2 {an expanding pair gives a negative cubic term} -body {
    set expanding [lmap a $amplitudes {expr {5e-3 * $a + 0.15 * $a * $a * $a}}]
    near [dict get [fit::pair $amplitudes $expanding] G3] -0.2 1e-6
} -result 1

test pair-3 {a garbled current fails} -body {
    fit::pair $amplitudes {7.0e-5 nan 3.9e-4}
} -returnCodes error -match glob -result {current is not a number*}

test pair-4 {a negative current fails} -body {
    fit::pair $amplitudes {7.0e-5 -2.2e-4 3.9e-4}
} -returnCodes error -match glob -result {*must be positive}

test efficiency-1 {2/pi of 5 mS with no loss is an efficiency of 1} -body {
    near [fit::efficiency [expr {2.0 / 3.141592653589793 * 5e-3}] 5e-3] 1.0 1e-9
} -result 1

test efficiency-2 {a quad with twice the pair's gain fails} -body {
    fit::efficiency [expr {4.0 / 3.141592653589793 * 5e-3}] 5e-3
} -returnCodes error -match glob -result {*cannot add gain}

# one pole of 24 ns under 4.2 kohm, read at 10 kHz and 2 MHz with the load's
# inversion (pi) on the phase
proc pole {hz} {
    set w [expr {2.0 * 3.141592653589793 * $hz}]
    list [expr {4200.0 / hypot(1.0, $w * 24e-9)}] [expr {3.141592653589793 - atan($w * 24e-9)}]
}
lassign [pole 10e3] low_ohm low_rad
lassign [pole 2e6] if_ohm if_rad

test load-1 {a 24 ns pole under 4.2 kohm is found from the phase} -body {
    set load [fit::load 10e3 $low_ohm $low_rad 2e6 $if_rad]
    list [near [dict get $load TAU] 24e-9 1e-12] [near [dict get $load RL] 4200.0 0.01]
} -result {1 1}

test load-2 {a phase that leads at the IF fails} -body {
    fit::load 10e3 $low_ohm $low_rad 2e6 [expr {$low_rad + 0.3}]
} -returnCodes error -match glob -result {*not that of one pole}

test load-3 {a missing magnitude fails} -body {
    fit::load 10e3 {} $low_rad 2e6 $if_rad
} -returnCodes error -match glob -result {low_ohm is not a number*}

# a fold node with 150 uA, a 4 kohm load and a hard clip at the current
set drawn {}
set outputs {}
set cascode {}
for {set k 0} {$k <= 40} {incr k} {
    set current [expr {$k * 10e-6}]
    lappend drawn $current
    lappend outputs [expr {0.002 + 4000.0 * min($current, 300e-6)}]
    lappend cascode [expr {max(0.0, 150e-6 - $current / 2.0)}]
}

test clip-1 {the clip lies at the fold current and the output it reaches} -body {
    set clip [fit::clip $drawn $outputs $cascode]
    list [near [dict get $clip FOLD] 150e-6 1e-12] [near [dict get $clip SWING] 1.2 1e-9]
} -result {1 1}

test clip-2 {a sweep that never clips fails} -body {
    fit::clip [lrange $drawn 0 20] [lrange $outputs 0 20] [lrange $cascode 0 20]
} -returnCodes error -result {the sweep ends before the output clips}

test clip-3 {a cut vector fails} -body {
    fit::clip $drawn [lrange $outputs 0 end-1] $cascode
} -returnCodes error -result {sweep vectors of unequal length}

test trim-1 {offset, LSB and half step of a known DAC, either sign of LSB} -body {
    set rising [fit::trim {0 32 63} {-0.1290 0.0022 0.1293} 0.00015]
    set falling [fit::trim {0 32 63} {0.1290 -0.0022 -0.1293} -0.00015]
    list [near [dict get $rising LSB] 4.1e-3 1e-9] [near [dict get $rising HALF_STEP] -2.05e-3 1e-9] \
        [near [dict get $falling LSB] -4.1e-3 1e-9] [near [dict get $falling HALF_STEP] 2.05e-3 1e-9] \
        [near [dict get $rising OFFSET] 0.0022 1e-9]
} -result {1 1 1 1 1}

test trim-2 {a code that does not move the offset fails} -body {
    fit::trim {0 32 63} {0.001 0.001 0.001} 0.0
} -returnCodes error -result {the trim code does not move the offset}

test trim-3 {no offset at code 100000 fails} -body {
    fit::trim {0 16 63} {-0.1 -0.03 0.1} 0.0
} -returnCodes error -result {no offset at code 100000}

test power-1 {-30 dBm from 100 ohm is 14.14 mV peak at matched pins} -body {
    list [near [fit::amplitude -30.0] 14.142e-3 1e-6] [near [fit::dbm 14.142e-3] -30.0 1e-3]
} -result {1 1}

test compression-1 {the 1 dB point is interpolated between the points about it} -body {
    near [fit::compression {-30 -20 -15 -10} {20.0 19.9 19.5 18.5}] -12.5 1e-9
} -result 1

test compression-2 {a gain that never falls by 1 dB fails} -body {
    fit::compression {-30 -20 -10} {20.0 19.8 19.5}
} -returnCodes error -match glob -result {gain falls by less than 1 dB*}

test parameters-1 {every parameter is written, and a missing one fails} -body {
    set values [dict create GM 5e-3 G3 0.2 ETA 0.9 RL 4200 TAU 24e-9 FOLD 150e-6 SWING 1.2 \
                    OFFSET 0.002 LSB 4.1e-3 HALF_STEP -2.05e-3 CMP_OFFSET 0.0]
    set text [fit::parameters $values]
    list [regexp -line {^\s+\.TAU\s+\(2\.400000e-08\),$} $text] [regexp -all -line {^\s+\.} $text] \
        [catch {fit::parameters [dict remove $values LSB]}]
} -result {1 11 1}

test written-1 {a written copy of the fit differs by 0, a 3 % change in TAU reads 3 %} -body {
    set values [dict create GM 5e-3 G3 0.2 ETA 0.9 RL 4200 TAU 24e-9 FOLD 150e-6 SWING 1.2 \
                    OFFSET 0.002 LSB 4.1e-3 HALF_STEP -2.05e-3 CMP_OFFSET 1e-6]
    set text [fit::parameters $values]
    list [fit::written_error $text $values] \
        [format %.3f [fit::written_error $text [dict set values TAU 24.72e-9]]]
} -result {0.0 2.913}

test written-2 {comparator offset is judged against the LSB, a missing line fails} -body {
    set values [dict create GM 5e-3 G3 0.2 ETA 0.9 RL 4200 TAU 24e-9 FOLD 150e-6 SWING 1.2 \
                    OFFSET 0.002 LSB 4.1e-3 HALF_STEP -2.05e-3 CMP_OFFSET 1e-6]
    set text [fit::parameters $values]
    set moved [format %.3f [fit::written_error $text [dict set values CMP_OFFSET 42e-6]]]
    regsub -line {^.*\.SWING.*$} $text {} cut
    list $moved [catch {fit::written_error $cut $values} message] $message
} -result {1.000 1 {no SWING in the written parameters}}

# DEC as ngspice prints it at the comparator ramp's foot, top and end
test ramp-1 {DEC low, high and low is an offset inside the ramp, constant DEC moves it} -body {
    list [fit::ramp_move 0.000000000e+00 1.000000000e+00 0.000000000e+00] \
        [fit::ramp_move 1.000000000e+00 1.000000000e+00 1.000000000e+00] \
        [fit::ramp_move 0 0 0]
} -result {0 -1 1}

test ramp-2 {a garbled or missing DEC level fails} -body {
    list [catch {fit::ramp_move 0 nan 0} message] $message \
        [catch {fit::ramp_move 0 1 {}}] [catch {fit::ramp_move 0 0.5 0}]
} -result {1 {DEC at the ramp's top is neither 0 nor 1: 'nan'} 1 1}

test ramp-3 {DEC that rises on the way down fails} -body {
    fit::ramp_move 0 0 1
} -returnCodes error -match glob -result {DEC read 0, 0 and 1*which no offset gives}

# the ramp search of the model bench around a comparator of known offset,
# with its deck replaced by the levels that DEC would show
set previous [pwd]
cd $root
source [file join $root model model.tcl]
cd $previous

proc ramp_search {offset {printed 1}} {
    set ::centres {}
    proc model::write {name text} {
        regexp {ramp_centre=(\S+)} $text -> ::centre
        lappend ::centres [format %.1f [expr {1e3 * $::centre}]]
    }
    proc model::spice {deck wanted optional} [string map [list OFFSET $offset PRINTED $printed] {
        set low [expr {$::centre - 2.4e-3}]
        set high [expr {$::centre + 2.4e-3}]
        set values [dict create foot_high [expr {OFFSET < $low}] \
                        top_high [expr {OFFSET < $high}] end_high [expr {OFFSET < $low}]]
        if {OFFSET >= $low && OFFSET <= $high && PRINTED} {
            dict set values offset_mv [expr {1e3 * OFFSET}]
        }
        return $values
    }]
    list [model::comparator] $::centres
}

test ramp-4 {an offset below the ramp is found two steps down, one inside at once} -body {
    list [ramp_search -6.5e-3] [ramp_search 1.0e-3]
} -result {{-6.5 {0.0 -3.6 -7.2}} {1.0 0.0}}

test ramp-5 {an offset beyond every step, or one never printed, fails} -body {
    list [catch {ramp_search 0.1} message] $message \
        [catch {ramp_search 1.0e-3 0} message] $message
} -result {1 {the comparator's offset lies beyond the ramp centred on 28.8 mV at its sources} 1 {ngspice comparator.sp printed no offset_mv}}

cleanupTests
