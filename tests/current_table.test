package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout current_table.tcl]

set work [file join $root build tests current_table]
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# an operating point as ngspice writes it, one branch negative
set raw {Title: * currents
Date: Sat Dec 26 03:53:33  2026
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
	0	v(out)	voltage
	1	ibrf	notype
	2	vss_rail	notype
Values:
 0	8.3e-01
	5.3e-01
	-1.0e-01
}

set script "array set current \{\n    ibrf 0.59\n    vss_rail 0.12\n\}\n"

test current-table-1 {each branch at its largest magnitude against the table, and the worst} -body {
    set table [current_table::table [write block.tcl $script]]
    current_table::report $table [raw::read [write currents.raw $raw]]
} -result {{ibrf_ma = 0.5300} {ibrf_ratio = 0.898} {vss_rail_ma = 0.1000} {vss_rail_ratio = 0.833} {current_table_ratio = 0.898}}

test current-table-2 {a table branch that the raw file lacks fails} -body {
    set table [current_table::table [write short.tcl "array set current \{\n    ibrf 0.59\n    vdd_rail 0.7\n\}\n"]]
    catch {current_table::report $table [raw::read [write currents.raw $raw]]} message
    set message
} -match glob -result {*vdd_rail*}

cleanupTests
