# the dc current of each branch of a drawn leaf against the current table at
# the head of its layout script, as the post step of the leaf's currents
# bench. The bench writes currents.raw (ascii) with one vector for every
# table branch, named as the branch and holding its current in mA; each
# branch is taken at the largest magnitude over the vector's points.
#   tclsh layout/current_table.tcl BLOCK

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure mixer.tcl]
source [file join $root layout table.tcl]

# BRANCH_ma and BRANCH_ratio lines for every table branch, then the worst
proc current_table::report {table data} {
    set lines {}
    set worst 0.0
    dict for {branch entry} $table {
        set values [raw::vector $data $branch]
        if {[llength $values] == 0} {
            fail "the raw file holds no points of $branch"
        }
        set current [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
        set ratio [expr {$current / $entry}]
        lappend lines "${branch}_ma = [format %.4f $current]" "${branch}_ratio = [format %.3f $ratio]"
        set worst [tcl::mathfunc::max $worst $ratio]
    }
    lappend lines "current_table_ratio = [format %.3f $worst]"
    return $lines
}

proc current_table::main {root block} {
    set table [table [file join $root layout $block.tcl]]
    puts [join [report $table [mixer::bench_raw currents.raw]] \n]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/current_table.tcl BLOCK"
        exit 2
    }
    mixer::run {current_table::main $root [lindex $argv 0]}
}
