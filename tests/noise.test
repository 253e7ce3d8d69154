package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure noise_check.tcl]

set work [file join $root build tests]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a noise plot of ngspice at one frequency: names and values in order
proc noise_raw {path entries} {
    set channel [open $path w]
    puts $channel "Title: synthetic noise case"
    puts $channel "Plotname: Noise Spectral Density Curves"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [expr {[llength $entries] / 2 + 1}]"
    puts $channel "No. Points: 1"
    puts $channel "Variables:"
    puts $channel "\t0\tfrequency\tfrequency"
    set k 1
    foreach {name value} $entries {
        puts $channel "\t$k\t$name\tvoltage"
        incr k
    }
    puts $channel "Values:"
    puts $channel " 0\t2.000000e+06"
    foreach {name value} $entries {
        puts $channel "\t$value"
    }
    close $channel
    return $path
}

# a fold source with thermal and flicker parts, a load resistor of two
# pieces, the RF source and the pair: 3, 4, 1 and 2 nV, total sqrt(30)
set m7 onoise.m.xfold.xm7.msky130_fd_pr__pfet_01v8
set plot [list \
    onoise_spectrum [expr {sqrt(9.0 + 16.0 + 1.0 + 4.0) * 1e-9}] \
    $m7 3e-9 $m7.id [expr {sqrt(5.0) * 1e-9}] $m7.1overf 2e-9 \
    onoise_r.xfold.xr3.rbody [expr {sqrt(12.0) * 1e-9}] onoise_r.xfold.xr3.rbody_thermal [expr {sqrt(12.0) * 1e-9}] \
    onoise_r.xfold.xr3.rbody_1overf 0 onoise_r.xfold.xr3.rhead 2e-9 onoise_r.xfold.xr3.rhead_thermal 2e-9 \
    onoise_rrfp 1e-9 onoise_rrfp_thermal 1e-9 onoise_rrfp_1overf 0 \
    onoise.m.xgm.xm1.msky130_fd_pr__nfet_01v8 2e-9]
noise_raw [file join $work noise_known.raw] $plot

test generators-1 {device totals are kept and their parts are left out} -body {
    lsort [noise::generators [raw::read [file join $work noise_known.raw]]]
} -result [lsort [list $m7 onoise_r.xfold.xr3.rbody onoise_r.xfold.xr3.rhead onoise_rrfp \
    onoise.m.xgm.xm1.msky130_fd_pr__nfet_01v8]]

test contributions-1 {instances add their pieces, keep their flicker share and find their part} -body {
    set found [noise::contributions [raw::read [file join $work noise_known.raw]]]
    list [near [dict get $found xfold.xm7 total] 9e-18 1e-24] [near [dict get $found xfold.xm7 flicker] 4e-18 1e-24] \
        [near [dict get $found xfold.xr3 total] 16e-18 1e-24] [dict get $found xfold.xr3 part] \
        [dict get $found rrfp part] [dict get $found xgm.xm1 part] \
        [near [noise::part_sum $found after_quad] 25e-18 1e-24]
} -result {1 1 1 after_quad source rf_gm 1}

test contributions-2 {a generator lost from the instances fails against the plot's total} -body {
    noise_raw [file join $work noise_short.raw] [lreplace $plot 1 1 [expr {sqrt(40.0) * 1e-9}]]
    noise::contributions [raw::read [file join $work noise_short.raw]]
} -returnCodes error -match glob -result {the generators add up to *}

test contributions-3 {a generator of an unknown block fails} -body {
    noise_raw [file join $work noise_unknown.raw] [concat $plot [list onoise.m.xnew.xm1.msky130_fd_pr__nfet_01v8 1e-12]]
    noise::contributions [raw::read [file join $work noise_unknown.raw]]
} -returnCodes error -match glob -result {*unknown block xnew.xm1}

test contributions-4 {a garbled density fails} -body {
    noise_raw [file join $work noise_garbled.raw] [lreplace $plot 3 3 nan]
    noise::contributions [raw::read [file join $work noise_garbled.raw]]
} -returnCodes error -match glob -result {*not a*number*}

test contributions-5 {a missing noise plot fails} -body {
    noise::contributions [raw::read [file join $work noise_none.raw]]
} -returnCodes error -match glob -result {*not found}

test contributions-6 {a plot with two frequencies fails} -body {
    set path [file join $work noise_two.raw]
    noise_raw $path $plot
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map {"No. Points: 1" "No. Points: 2"} $text]
    append text " 1\t4.000000e+06\n"
    foreach {name value} $plot {
        append text "\t$value\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    noise::contributions [raw::read $path]
} -returnCodes error -match glob -result {*holds 2 points*}

test commutated-1 {one sideband reaches the IF with (2/pi) squared} -body {
    near [noise::commutated 1e-24 1000.0] [expr {4.0 / acos(-1.0) ** 2 * 1e-18}] 1e-30
} -result 1

# four switches of 4 kT gm each at the crossing (gamma 1), 0.5 mA a pair,
# 0.6 V of LO: two pairs of 16 kT I / (pi A)
set kt [expr {1.380649e-23 * 300.0}]
set gm 4e-3
set pairs [expr {2.0 * 16.0 * $kt * 0.5e-3 / (acos(-1.0) * 0.6)}]

test switching-1 {white switch noise gives 16 kT gamma I / (pi A) for each pair} -body {
    set density [noise::switching [expr {4.0 * 4.0 * $kt * $gm}] 0.0 $gm 0.5e-3 0.6 1000.0]
    near [expr {$density / 1e6}] $pairs [expr {1e-6 * $pairs}]
} -result 1

test switching-2 {flicker reaches the IF through the average gm 2I/(pi A) squared} -body {
    set average [expr {2.0 * 0.5e-3 / (acos(-1.0) * 0.6)}]
    set flicker [expr {1e-22 * $gm ** 2}]
    near [noise::switching 0.0 $flicker $gm 0.5e-3 0.6 1.0] [expr {1e-22 * $average ** 2}] 1e-36
} -result 1

test switching-3 {a switch current of zero fails} -body {
    noise::switching 1e-24 0.0 $gm 0.0 0.6 1000.0
} -returnCodes error -match glob -result {*must be positive}

test figures-1 {a noiseless mixer at 290 K reads 3 dB single-sideband and 0 dB double-sideband} -body {
    set nf [noise::figures 2e-17 1e-17 1e-17 290.0]
    list [near [dict get $nf nf_ssb_db] 3.0103 1e-3] [near [dict get $nf nf_dsb_db] 0.0 1e-6]
} -result {1 1}

test figures-2 {added noise equal to the source's doubles the double-sideband factor} -body {
    set nf [noise::figures 4e-17 1e-17 1e-17 290.0]
    list [near [dict get $nf nf_ssb_db] 6.0206 1e-3] [near [dict get $nf nf_dsb_db] 3.0103 1e-3]
} -result {1 1}

test figures-3 {a cold source is referred to 290 K} -body {
    set nf [noise::figures [expr {2e-17 + 0.5e-17 + 0.5e-17}] 0.5e-17 0.5e-17 145.0]
    near [dict get $nf nf_dsb_db] 3.0103 1e-3
} -result 1

test figures-4 {the single-sideband figure follows the upper sideband in either order} -body {
    set first [noise::figures 4e-17 1e-17 3e-17 290.0]
    set second [noise::figures 4e-17 3e-17 1e-17 290.0]
    list [near [dict get $first nf_ssb_db] 1.2494 1e-3] [near [dict get $second nf_ssb_db] 6.0206 1e-3] \
        [near [dict get $first nf_dsb_db] 0.0 1e-6] [near [dict get $second nf_dsb_db] 0.0 1e-6]
} -result {1 1 1 1}

test figures-5 {less noise than the source alone fails} -body {
    noise::figures 1e-17 1e-17 1e-17 290.0
} -returnCodes error -match glob -result {*less than that of the source}

test echoed-1 {a figure missing from the deck's log fails} -body {
    noise::echoed "z_if_ohm = 3558.97\n" {z_if_ohm gm_rf_s}
} -returnCodes error -result {the noise deck printed no gm_rf_s}

test echoed-2 {a garbled figure in the deck's log fails} -body {
    noise::echoed "gm_rf_s = 4.4e-3x\n" {gm_rf_s}
} -returnCodes error -match glob -result {*not a number*}

# 40 whole periods of 2 MHz in 20 us, sampled at 10 ns
set times {}
set tone {}
for {set n 0} {$n <= 2000} {incr n} {
    set t [expr {$n * 10e-9}]
    lappend times $t
    lappend tone [expr {0.3 + 2e-3 * cos(2.0 * acos(-1.0) * 2e6 * $t + 0.4)}]
}

test periodogram-1 {a 2 mV tone carries its mean square over the bins around it} -body {
    set spectrum [noise::periodogram $times $tone 0.0 20e-6 2000 1.8e6 2.2e6]
    set sum 0.0
    foreach {frequency density} $spectrum {
        set sum [expr {$sum + $density / 20e-6}]
    }
    near $sum 2e-6 2e-8
} -result 1

test periodogram-2 {white samples of 1 mV read 2 sigma^2 dt on average} -body {
    expr {srand(11)}
    set white {}
    foreach t $times {
        set u [expr {max(rand(), 1e-12)}]
        lappend white [expr {1e-3 * sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}]
    }
    set spectrum [noise::periodogram $times $white 0.0 20e-6 2000 5e6 45e6]
    set sum 0.0
    foreach {frequency density} $spectrum {
        set sum [expr {$sum + $density}]
    }
    set mean [expr {$sum / ([llength $spectrum] / 2)}]
    near [expr {$mean / (2.0 * 1e-6 * 10e-9)}] 1.0 0.15
} -result 1

test periodogram-3 {a band outside the window's bins fails} -body {
    noise::periodogram $times $tone 0.0 20e-6 2000 60e6 70e6
} -returnCodes error -match glob -result {no bins between*}

test held-1 {a held random source has its full density near zero and none at 1/step} -body {
    list [near [noise::held_density 1e-6 10e-12 0.0] 2e-23 1e-30] \
        [near [noise::held_density 1e-6 10e-12 1e11] 0.0 1e-30]
} -result {1 1}

test compare-1 {a measured density equal to the prediction reads 0 dB, twice it 3 dB} -body {
    set transimpedance {0.0 4000.0 12e6 2000.0}
    set step $noise::check_step
    set current [expr {[noise::held_density 5e-6 $step [expr {2.45e9 - 2e6}]] * 0.81 + \
                       [noise::held_density 5e-6 $step [expr {2.45e9 + 2e6}]] * 0.64}]
    set density [noise::commutated $current [noise::interpolate $transimpedance 2e6]]
    set same [noise::compare [list 2e6 $density] $transimpedance 5e-6 0.9 0.8]
    set twice [noise::compare [list 2e6 [expr {2.0 * $density}]] $transimpedance 5e-6 0.9 0.8]
    list [dict get $same check_ratio_db] [dict get $twice check_ratio_db]
} -result {0.00 3.01}

test table-1 {a garbled transimpedance table fails} -body {
    set path [file join $work transimpedance_garbled.txt]
    set channel [open $path w]
    puts $channel " 0.0e+00  4.0e+03"
    puts $channel " 5.0e+04  4.0e+03 extra"
    close $channel
    noise::table $path
} -returnCodes error -match glob -result {*unreadable line*}

test interpolate-1 {a frequency beyond the table fails} -body {
    noise::interpolate {0.0 4000.0 12e6 2000.0} 13e6
} -returnCodes error -match glob -result {*beyond the table}

cleanupTests
