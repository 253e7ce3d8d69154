# ngspice ascii raw files, real analyses only

namespace eval raw {}

proc raw::fail {path message} {
    return -code error -errorcode {RAW GARBLED} "raw file $path: $message"
}

# returns a dict of vector name (lower case) -> list of values
proc raw::read {path} {
    if {![file exists $path]} {
        return -code error -errorcode {RAW MISSING} "raw file $path: not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split $text \n]
    set count [llength $lines]
    set variables -1
    set points -1
    set index 0
    set flags ""

    # header
    while {$index < $count} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            continue
        }
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> variables]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            break
        }
    }
    if {$variables < 1 || $points < 0} {
        fail $path "no variable or point count in the header"
    }
    if {[string trim $flags] ne "real"} {
        fail $path "flags '$flags', only real ascii data is read"
    }

    # names
    set names {}
    for {set k 0} {$k < $variables} {incr k} {
        set line [lindex $lines $index]
        incr index
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> number name] || $number != $k} {
            fail $path "bad variable line [expr {$index}]: '$line'"
        }
        lappend names [string tolower $name]
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        fail $path "no Values: line after the variables"
    }
    incr index

    # values, one point a block
    set position 0
    foreach line [lrange $lines $index end] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$position == 0} {
            if {[scan $line {%d %s%n} number first consumed] != 3 || $consumed != [string length $line]} {
                fail $path "bad point line '$line'"
            }
            set line $first
        }
        if {![string is double -strict $line]} {
            fail $path "value '$line' is not a number"
        }
        lappend column($position) $line
        set position [expr {($position + 1) % $variables}]
    }
    set found [expr {[info exists column(0)] ? [llength $column(0)] : 0}]
    if {$position != 0 || $found != $points} {
        fail $path "$found whole points of $points, the file is cut short"
    }

    set result [dict create]
    for {set k 0} {$k < $variables} {incr k} {
        dict set result [lindex $names $k] $column($k)
    }
    return $result
}

proc raw::vector {data name} {
    set name [string tolower $name]
    if {![dict exists $data $name]} {
        return -code error -errorcode {RAW VECTOR} "no vector $name in the raw file (has: [dict keys $data])"
    }
    return [dict get $data $name]
}
