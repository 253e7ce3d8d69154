package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests density]
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

proc write {name text} {
    set path [file join $::work $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# a via2 cut of 0.2 um and a metal3 strap, in um
proc cut {x y} {
    return "69 44 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]\n"
}

proc layout {name shapes} {
    set path [file join $::work $name.gds]
    exec $::python [file join $::root tests cases make_gds.py] [write $name.shapes $shapes] $path
    return $path
}

proc check {gds paths table} {
    set script [write script.tcl "array set current \{\n$table\}\n"]
    set status [catch {exec $::python [file join $::root layout current_density.py] $gds \
        [write paths.txt $paths] $script 2>@1} output]
    if {$status} {
        return failed
    }
    if {![regexp {current_density_ratio = ([0-9.]+)} $output -> ratio]} {
        return unread
    }
    return $ratio
}

# two cuts rated 0.96 mA carry 0.48 mA, and a 0.4 um metal3 strap rated
# 2.72 mA carries 0.544 mA
set pair [layout pair "[cut 0 0][cut 0.5 0]70 20 -0.2 0 0.2 10\n"]
set table "tap 0.48\nriser 0.544\n"

test density-1 {two via2 cuts at 0.48 mA read a ratio of 0.5} -body {
    check $pair "tap via 2 -0.15 -0.15 0.65 0.15\n" "tap 0.48\n"
} -result 0.500

test density-2 {a 0.4 um metal3 strap at 0.544 mA reads 0.2, and its end cluster of two cuts 0.57} -body {
    check $pair "riser metal 3 -0.2 0 0.2 10\n" "riser 0.544\n"
} -result 0.567

test density-3 {the worst of two rows is the same in either order} -body {
    list [check $pair "tap via 2 -0.15 -0.15 0.65 0.15\nriser metal 3 -0.2 0 0.2 10\n" $table] \
        [check $pair "riser metal 3 -0.2 0 0.2 10\ntap via 2 -0.15 -0.15 0.65 0.15\n" $table]
} -result {0.567 0.567}

test density-4 {a single cut at the end of a strap fails at twice its rating} -body {
    set single [layout single "[cut 0 10]70 20 -0.2 0 0.2 10\n"]
    check $single "riser metal 3 -0.2 0 0.2 10\n" "riser 0.96\n"
} -result 2.000

test density-5 {a listed array with no cut fails} -body {
    check $pair "tap via 2 5 5 6 6\n" "tap 0.48\n"
} -result failed

test density-6 {a missing layout fails} -body {
    check [file join $work none.gds] "tap via 2 -0.15 -0.15 0.65 0.15\n" "tap 0.48\n"
} -result failed

test density-7 {a garbled path line fails} -body {
    check $pair "tap via two -0.15 -0.15 0.65 0.15\n" "tap 0.48\n"
} -result failed

test density-8 {a branch missing from the table fails} -body {
    check $pair "riser metal 3 -0.2 0 0.2 10\n" "tap 0.48\n"
} -result failed

test density-9 {a garbled table line fails} -body {
    check $pair "tap via 2 -0.15 -0.15 0.65 0.15\n" "tap 0.48 mA\n"
} -result failed

cleanupTests
