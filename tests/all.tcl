# runs every tests/*.test file in its own tclsh and adds up the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $path 2>@1} output
    puts $output
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> pass skip fail]} {
        lappend broken [file tail $path]
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
if {[llength $broken] > 0} {
    puts "no result from: [join $broken {, }]"
    exit 1
}
if {$failed > 0} {
    exit 1
}
