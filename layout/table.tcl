# the current table of a layout script: the lines between
# "array set current {" and its closing brace, each a branch and its dc
# current in mA

namespace eval current_table {}

proc current_table::fail {message} {
    return -code error -errorcode {TABLE UNREAD} $message
}

proc current_table::table {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines "array set current \{"]
    if {$start < 0} {
        fail "no current table in $path"
    }
    set result [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq "\}"} {
            if {[dict size $result] == 0} {
                fail "the current table of $path is empty"
            }
            return $result
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]] || [lindex $line 1] <= 0} {
            fail "unparsed line in the current table of $path: '$line'"
        }
        dict set result {*}$line
    }
    fail "the current table of $path has no end"
}
