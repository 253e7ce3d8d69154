# post step of benches/strongarm_decision.sp: the decisions at +-1 mV and
# more, and the thresholds of the rising and the falling sweep
#   tclsh measure/strongarm_post.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure mixer.tcl]

namespace eval strongarm {}

# one entry {level input positive} for each gated evaluation: the wanted
# input in mV, the settled input in mV over the 4 ns before the rising edge,
# and DEC read just before the falling edge
proc strongarm::decisions {data} {
    set time [raw::vector $data time]
    set supply [lindex [raw::vector $data v(vdd)] end]
    set half [expr {$supply / 2.0}]
    set decision [raw::vector $data v(dec)]
    set level [raw::vector $data v(level)]
    set input [mixer::differential $data v(inp) v(inn)]

    set result {}
    foreach evaluation [mixer::gated_edges $time [raw::vector $data v(clk)] [raw::vector $data v(en)] $half] {
        lassign $evaluation edge fall
        set positive [mixer::decision $time $decision $fall $supply]
        lappend result [list [signal::at $time $level [expr {$edge - 1e-9}]] \
            [expr {1000.0 * [signal::mean $time $input [expr {$edge - 5e-9}] [expr {$edge - 1e-9}]]}] $positive]
    }
    return $result
}

# input midway between the two decisions where a sweep changes its
# answer. A sweep that never changes puts the threshold one step beyond
# every input that it tried, on the side that the answers point to.
proc strongarm::threshold {sweep} {
    set inputs [lmap entry $sweep {lindex $entry 1}]
    set before [lindex $sweep 0]
    foreach entry [lrange $sweep 1 end] {
        if {[lindex $entry 2] != [lindex $before 2]} {
            return [expr {([lindex $before 1] + [lindex $entry 1]) / 2.0}]
        }
        set before $entry
    }
    if {[lindex $before 2]} {
        return [expr {[tcl::mathfunc::min {*}$inputs] - 0.25}]
    }
    return [expr {[tcl::mathfunc::max {*}$inputs] + 0.25}]
}

# evaluation 1 starts the rising sweep at -1.5 mV, 13 the falling one at
# +1.5 mV; a wrong answer counts where the wanted input is 1 mV or more
# either way
proc strongarm::figures {entries} {
    if {[llength $entries] != 26} {
        return -code error "[llength $entries] evaluations instead of 26"
    }
    set errors 0
    set judged 0
    foreach entry $entries {
        lassign $entry level input positive
        if {abs($level) >= 0.999} {
            incr judged
            if {$positive != ($level > 0)} {
                incr errors
            }
        }
    }
    set rising [threshold [lrange $entries 1 13]]
    set falling [threshold [lrange $entries 13 25]]
    return [dict create \
        decisions $judged \
        decision_errors $errors \
        rising_mv [format %.3f $rising] \
        falling_mv [format %.3f $falling] \
        offset_mv [format %.3f [expr {($rising + $falling) / 2.0}]] \
        hysteresis_mv [format %.3f [expr {$rising - $falling}]]]
}

if {[info script] eq $::argv0} {
    mixer::run {
        mixer::print [strongarm::figures [strongarm::decisions [mixer::bench_raw decision.raw]]]
    }
}
