# runs one Icarus bench of sar_cal and passes its output on, or exits 1

set root [file dirname [file dirname [file normalize [info script]]]]

set benches {
    logic {
        top sar_cal_bench
        figure failures
        include model/parameters
        sources {model/cismix_model.sv rtl/sar_cal.sv rtl/sar_cal_bench.sv}
    }
    logic_reset {
        top sar_cal_reset
        figure unknown_outputs
        include {}
        sources {rtl/sar_cal_reset.sv rtl/sar_cal.sv}
    }
}

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# run a tool, returning its output, and stop if it exits non-zero
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            puts $output
            stop "[lindex $args 0] exited with [lindex $code 2]"
        }
        stop "[lindex $args 0] did not run: $output"
    }
    return $output
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    stop "usage: tclsh rtl/logic.tcl [join [dict keys $benches] |]"
}
set name [lindex $argv 0]
set bench [dict get $benches $name]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder
set image [file join $folder $name.vvp]
file delete $image

# compile
set command [list iverilog -g2012 -s [dict get $bench top] -o $image]
foreach path [dict get $bench include] {
    lappend command -I [file join $root $path]
}
foreach path [dict get $bench sources] {
    lappend command [file join $root $path]
}
set output [run {*}$command]
if {[regexp -line {^.*(error|warning).*$} $output line]} {
    puts $output
    stop "iverilog reported: $line"
}
if {![file exists $image]} {
    stop "iverilog wrote no $image"
}

# simulate
set output [run vvp -n $image]
puts $output

# every line must be a figure or a reported fault, and the bench's own
# figure must appear exactly once
set count 0
foreach line [split [string trimright $output \n] \n] {
    if {[regexp {^(failure|unknown): } $line]} {
        continue
    }
    if {![regexp {^(\w+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> figure value]} {
        stop "unexpected line from the bench: $line"
    }
    if {$figure eq [dict get $bench figure]} {
        incr count
    }
}
if {$count != 1} {
    stop "the bench printed [dict get $bench figure] $count times"
}
