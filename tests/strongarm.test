package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure strongarm_post.tcl]
source [file join $root tests cases make_raw.tcl]

set work [file join $root build tests strongarm]
file mkdir $work

proc figures {name args} {
    set path [file join $::work $name.raw]
    cases::sweep $path {*}$args
    strongarm::figures [strongarm::decisions [raw::read $path]]
}

test sweep-1 {a threshold of +0.6 mV reads 0.625 mV both ways and no wrong decision} -body {
    figures plus 0.6
} -result {decisions 12 decision_errors 0 rising_mv 0.625 falling_mv 0.625 offset_mv 0.625 hysteresis_mv 0.000}

test sweep-2 {a threshold of -1.1 mV gets both -1 mV inputs wrong} -body {
    set result [figures minus -1.1]
    list [dict get $result decision_errors] [dict get $result offset_mv]
} -result {2 -1.125}

test sweep-3 {hysteresis of 0.5 mV about +0.1 mV splits the two sweeps} -body {
    set result [figures hysteresis 0.1 0.5]
    list [dict get $result rising_mv] [dict get $result falling_mv] [dict get $result hysteresis_mv]
} -result {0.375 -0.125 0.500}

test sweep-4 {a DEC of the wrong sign gets every decision wrong} -body {
    dict get [figures swapped 0.3 0.0 -1] decision_errors
} -result 12

test sweep-5 {a threshold beyond the sweep reads one step past it} -body {
    set result [figures beyond 2.0]
    list [dict get $result decision_errors] [dict get $result rising_mv] [dict get $result falling_mv]
} -result {6 1.750 1.750}

test sweep-6 {DEC at mid-rail fails} -body {
    figures undecided 0.0 0.0 1 {7}
} -returnCodes error -match glob -result {DEC undecided*}

test sweep-7 {a run with an evaluation missing fails} -body {
    set path [file join $work short.raw]
    cases::write_raw $path {v(inp) v(inn) v(clk) v(en) v(dec) v(vdd) v(level)} 1e-9 2.68e-6 \
        {apply {{t} {cases::sweep_sample [lrepeat 26 1] $t}}}
    strongarm::figures [strongarm::decisions [raw::read $path]]
} -returnCodes error -match glob -result {25 evaluations instead of 26}

test sweep-8 {the post step exits non-zero without its raw file} -body {
    set empty [file join $work empty]
    file mkdir $empty
    set code [catch {exec env SIGNOFF_DIR=$empty tclsh [file join $root measure strongarm_post.tcl] 2>@1} message]
    list $code [string match {*not found*} $message]
} -result {1 1}

test sweep-9 {the post step prints its figures from the run folder} -body {
    set folder [file join $work folder]
    file mkdir $folder
    cases::sweep [file join $folder decision.raw] -0.4
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root measure strongarm_post.tcl]]
    list [regexp -line {^decision_errors = 0$} $output] [regexp -line {^offset_mv = -0.375$} $output]
} -result {1 1}

cleanupTests
