# merges the one-finger MOSFETs of a flat Magic netlist into one device per
# terminal set, with nf and the total width; m is never used, because copies
# made with m share one mismatch draw
#   tclsh layout/merge_fingers.tcl EXTRACTED SCHEMATIC CELL OUTPUT

lassign $argv extracted schematic cell output
if {$output eq ""} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED SCHEMATIC CELL OUTPUT"
    exit 2
}

proc read_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

proc magnitude {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "unreadable number $text"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# port order of the schematic
set ports {}
foreach line [read_lines $schematic] {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
    }
}
if {![llength $ports]} {
    puts stderr "no .subckt $cell in $schematic"
    exit 1
}

set order {}
set others {}
set extracted_ports {}
foreach line [read_lines $extracted] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} {
        set extracted_ports [lrange $words 2 end]
        continue
    }
    if {![llength $words] || [string index $line 0] eq "*" || [string tolower [lindex $words 0]] eq ".ends"} {
        continue
    }
    if {![regexp {^X} $line] || ![string match "sky130_fd_pr__*fet_*" [lindex $words 5]]} {
        if {![regexp {^[XCRcr]} $line]} {
            puts stderr "unknown element line: $line"
            exit 1
        }
        lappend others $line
        continue
    }

    lassign $words name drain gate source bulk model
    set values [dict create]
    foreach pair [lrange $words 6 end] {
        lassign [split $pair =] key value
        dict set values $key $value
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $values $key]} {
            puts stderr "$name has no $key"
            exit 1
        }
    }

    # alternate fingers exchange drain and source, so a terminal on the bulk
    # net becomes the source and any other pair is put in name order
    if {($drain eq $bulk && $source ne $bulk)
            || ($source ne $bulk && [string compare $drain $source] > 0)} {
        lassign [list $source $drain] drain source
        foreach {one two} {ad as pd ps} {
            set swap [dict get $values $one]
            dict set values $one [dict get $values $two]
            dict set values $two $swap
        }
    }

    set key [list $drain $gate $source $bulk $model [dict get $values l] [dict get $values w]]
    if {![info exists device($key)]} {
        lappend order $key
        set device($key) [dict create nf 0 ad 0.0 pd 0.0 as 0.0 ps 0.0]
    }
    dict incr device($key) nf
    foreach field {ad pd as ps} {
        dict set device($key) $field [expr {[dict get $device($key) $field] + [magnitude [dict get $values $field]]}]
    }
}

if {[lsort $extracted_ports] ne [lsort $ports]} {
    puts stderr "ports differ: layout $extracted_ports, schematic $ports"
    exit 1
}

set handle [open $output w]
puts $handle "* $cell, extracted by Magic with its fingers merged by layout/merge_fingers.tcl (generated)"
puts $handle ".subckt $cell $ports"
set index 0
foreach key $order {
    lassign $key drain gate source bulk model length width
    set fields $device($key)
    set nf [dict get $fields nf]
    puts $handle [format "XM%d %s %s %s %s %s l=%s w=%s nf=%d ad=%.4g pd=%.4g as=%.4g ps=%.4g" \
        $index $drain $gate $source $bulk $model $length [expr {$width * $nf}] $nf \
        [dict get $fields ad] [dict get $fields pd] [dict get $fields as] [dict get $fields ps]]
    incr index
}
foreach line $others {
    puts $handle $line
}
puts $handle ".ends $cell"
close $handle
puts "[llength $order] devices written to $output"
