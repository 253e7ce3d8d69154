#!/usr/bin/env tclsh
package require json

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc read_metrics {path} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        fail "unreadable metrics $path: $metrics"
    }
    return $metrics
}

proc metric {metrics key type} {
    if {![dict exists $metrics $key]} {
        fail "no $key in the metrics"
    }
    set value [dict get $metrics $key]
    if {![string is $type -strict $value]} {
        fail "$key is not a number: $value"
    }
    return $value
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name is not set to a folder"
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set logs [file join $work logs sky130hd sar_cal base]
set reports [file join $work reports sky130hd sar_cal base]
set corners {slow fast}

# flow
# the run folder is emptied first, so that no report of an earlier run is read
file delete -force $work
file mkdir $work
set start [clock milliseconds]
set status [catch {
    exec make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work \
        [file join $logs 6_report.log] \
        >& [file join $work flow.log] < /dev/null
} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    fail "the flow stopped ($message), see [file join $work flow.log]"
}

# slack at each corner
set slack [dict create]
set lines [split [string trim [read_text [file join $reports 6_corner_slack.rpt]]] \n]
foreach line $lines {
    if {[llength $line] != 3} {
        fail "unparsed slack line: $line"
    }
    lassign $line corner check value
    if {$corner ni $corners || $check ni {setup hold} || ![string is double -strict $value]} {
        fail "unparsed slack line: $line"
    }
    if {abs($value) > 1e6} {
        fail "no constrained $check path at the $corner corner"
    }
    if {[dict exists $slack $check $corner]} {
        fail "$check slack at the $corner corner given twice"
    }
    dict set slack $check $corner $value
}
if {[llength $lines] != 2 * [llength $corners]} {
    fail "the slack report does not give setup and hold at every corner"
}

# the worst of the corners must be what the flow's own metrics give
set final [read_metrics [file join $logs 6_report.json]]
foreach check {setup hold} {
    set worst($check) [tcl::mathfunc::min {*}[dict values [dict get $slack $check]]]
    set flow_worst [metric $final finish__timing__${check}__ws double]
    if {abs($worst($check) - $flow_worst) > 1e-3} {
        fail "worst $check slack $worst($check) ns against $flow_worst ns in the metrics"
    }
}

# routing
set route [read_metrics [file join $logs 5_2_route.json]]
set drc [metric $route detailedroute__route__drc_errors integer]
set antenna [metric $route detailedroute__antenna__violating__nets integer]
set listed [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {$listed != $drc} {
    fail "$drc routing violations in the metrics against $listed in 5_route_drc.rpt"
}

# size and time
set cells [metric $final finish__design__instance__count__stdcell integer]
set area [metric $final finish__design__instance__area__stdcell double]
set cpu 0.0
foreach log [lsort [glob -directory $logs *.log]] {
    if {![regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read_text $log] -> user system]} {
        fail "no CPU time in $log"
    }
    set cpu [expr {$cpu + $user + $system}]
}

foreach corner $corners {
    puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $slack setup $corner]]
    puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $slack hold $corner]]
}
puts [format "cells = %d" $cells]
puts [format "area_um2 = %.1f" $area]
puts [format "flow_cpu_s = %.1f" $cpu]
puts [format "flow_wall_s = %.1f" $wall]
puts [format "setup_slack_ns = %.3f" $worst(setup)]
puts [format "hold_slack_ns = %.3f" $worst(hold)]
puts [format "route_violations = %d" [expr {$drc + $antenna}]]
