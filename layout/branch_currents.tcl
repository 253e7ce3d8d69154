set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure mixer.tcl]
source [file join $root layout table.tcl]

namespace eval branches {
    # devices of one side of a branch: MOS channels with the gate on one of
    # the nets listed and a source or drain on the last net, or resistors
    # between two nets
    variable sides {
        pair     {{mos {GP} DP} {mos {GN} DN}}
        quad     {{mos {GLP GLN} FP} {mos {GLP GLN} FN}}
        fold     {{mos {VBP VCMFB} FP} {mos {VBP VCMFB} FN}}
        cmfb     {{mos {VCMFB} SCP} {mos {VCMFB} SCN}}
        cascode  {{mos {VCAS} IFP} {mos {VCAS} IFN}}
        load     {{res IFP VSS} {res IFN VSS}}
        mirror   {{mos {IBRF} VSS}}
    }
    variable ports {vdd vss ibrf fp fn}

    # a sum of device currents must meet its port current within this share
    variable tolerance 0.01
}

proc branches::fail {message} {
    return -code error -errorcode {BRANCH UNREAD} $message
}

# devices of the mixer_core subcircuit as {name model nodes}
proc branches::devices {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq "mixer_core"}]
                incr found $inside
            }
            .ends {
                set inside 0
            }
            x* {
                if {!$inside} {
                    continue
                }
                set model [lsearch -inline -glob $words sky130_fd_pr__*]
                set position [lsearch -exact $words $model]
                if {[string match *fet* $model]} {
                    set count 4
                } elseif {[string match *res* $model]} {
                    set count 3
                } else {
                    continue
                }
                if {$position != $count + 1} {
                    fail "device line with [expr {$position - 1}] nodes, not $count: '$line'"
                }
                lappend result [list [lindex $words 0] $model [lrange $words 1 $count]]
            }
        }
    }
    if {$found != 1} {
        fail "the netlist holds $found mixer_core subcircuits, not one"
    }
    return $result
}

# devices of one side as {name vector}, the vector being the current that
# ngspice reports for the device: the channel current of a MOS in the
# direction that it conducts, or the signed current of a resistor body
proc branches::select {devices side} {
    set selection [lassign $side kind]
    set result {}
    foreach device $devices {
        lassign $device name model nodes
        if {$kind eq "mos" && [string match *fet* $model]} {
            lassign $selection gates net
            lassign $nodes drain gate source
            set gates [string tolower $gates]
            set net [string tolower $net]
            if {$gate in $gates && ($drain eq $net) != ($source eq $net)} {
                lappend result [list $name "@m.xcore.$name.m$model\[id\]"]
            }
        } elseif {$kind eq "res" && [string match *res* $model]} {
            set ends [lsort [string tolower $selection]]
            if {[lsort [lrange $nodes 0 1]] eq $ends} {
                lappend result [list $name "@r.xcore.$name.x0.rbody\[i\]"]
            }
        }
    }
    if {[llength $result] == 0 && $kind eq "mos"} {
        fail "no MOS of the extraction has its gate on [join [lindex $selection 0] { or }] and a terminal on [lindex $selection 1]"
    }
    if {[llength $result] == 0} {
        fail "no resistor of the extraction lies between [join $selection { and }]"
    }
    return $result
}

# every side of every branch as {branch index devices}
proc branches::plan {devices} {
    variable sides
    set result {}
    dict for {branch list} $sides {
        set index 0
        foreach side $list {
            lappend result [list $branch $index [select $devices $side]]
            incr index
        }
    }
    return $result
}

# the deck: the bias, the trim DAC and the extracted core with zero-volt
# sources on its ports, one operating point at each end of the trim code
proc branches::deck {root header netlist vdd plan} {
    variable ports
    set deck "cismix branch currents of the drawn core at the end of the CMFB range
.include $header
.include $netlist
.include [file join $root build netlist bias.spice]
.include [file join $root build netlist trim_dac.spice]

xbias iref ibrf vbp vcas vlo vcmref iota idac vdd 0 bias
xcore rfp rfn lop lon ifp_core ifn_core fp_core fn_core ibrf_core vlo vbp vcmfb vcas cms vdd_core vss_core mixer_core
xdac d5 d4 d3 d2 d1 d0 half fp fn idac vdd 0 trim_dac

vdd vdd 0 {vdd}
iref 0 iref 10u

* core ports
vport_vdd vdd vdd_core 0
vport_vss vss_core 0 0
vport_ibrf ibrf ibrf_core 0
vport_fp fp fp_core 0
vport_fn fn fn_core 0
vport_ifp ifp_core ifp 0
vport_ifn ifn_core ifn 0

* M11 and M12 fully on
vcmfb vcmfb 0 0

* sources at rest and next stage
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 25
rlon lon 0 25
rif ifp ifn 50k

* trim code 000000 with the half-LSB source on
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 {vdd}

.control
set num_threads=1
set filetype=ascii
"
    set names {}
    set lets {}
    foreach entry $plan {
        foreach device [lindex $entry 2] {
            lassign $device name vector
            if {"i_$name" ni $names} {
                lappend names i_$name
                append lets "let i_$name = $vector\n"
            }
        }
    }
    foreach port $ports {
        lappend names i(vport_$port)
    }
    foreach code {low high} level [list 0 $vdd] {
        if {$code eq "high"} {
            foreach bit {5 4 3 2 1 0} {
                append deck "alter vd$bit dc = $level\n"
            }
        }
        append deck "op\n$lets"
        append deck "write $code.raw [join $names]\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc branches::value {data name} {
    set values [raw::vector $data $name]
    if {[llength $values] != 1} {
        fail "$name holds [llength $values] points, not one operating point"
    }
    return [lindex $values 0]
}

proc branches::side {data entry} {
    set sum 0.0
    foreach device [lindex $entry 2] {
        set sum [expr {$sum + abs([value $data i_[lindex $device 0]])}]
    }
    return $sum
}

proc branches::check {name sum port} {
    variable tolerance
    if {abs($sum - $port) > $tolerance * max(abs($port), 1e-6)} {
        fail "$name: the devices carry [format %.4g [expr {1e3 * $sum}]] mA against [format %.4g [expr {1e3 * $port}]] mA at the port"
    }
}

# the dc current of every table branch (mA) at one operating point
proc branches::currents {data plan} {
    foreach entry $plan {
        lassign $entry branch index
        set side($branch,$index) [side $data $entry]
    }
    foreach port {vdd vss ibrf fp fn} {
        set port_a($port) [value $data i(vport_$port)]
    }

    # the port currents must account for every device read
    check "supply" [expr {$side(fold,0) + $side(fold,1)}] $port_a(vdd)
    check "ground" [expr {$side(pair,0) + $side(pair,1) + $side(mirror,0) + $side(load,0) + $side(load,1)}] $port_a(vss)
    check "FP" [expr {$side(quad,0) + $side(cascode,0)}] [expr {$side(fold,0) + $port_a(fp)}]
    check "FN" [expr {$side(quad,1) + $side(cascode,1)}] [expr {$side(fold,1) + $port_a(fn)}]

    # The pair and its reference share one VSS track, and each end of it and
    # each trunk carries half, as does the worst pair of supply straps. The IF risers carry the cascode
    # current down past the load heads, so load is the larger of the two.
    set pair [expr {$side(pair,0) + $side(pair,1)}]
    set result [dict create \
        pair_drain [max $side(pair,0) $side(pair,1)] \
        pair_source [expr {($pair + $side(mirror,0)) / 2.0}] \
        vss_trunk [expr {($pair + $side(mirror,0)) / 2.0}] \
        mirror [expr {abs($port_a(ibrf))}] \
        quad_drain [max $side(quad,0) $side(quad,1)] \
        fold_source [max $side(fold,0) $side(fold,1)] \
        cascode [max $side(cascode,0) $side(cascode,1)] \
        load [max $side(cascode,0) $side(cascode,1) $side(load,0) $side(load,1)] \
        cmfb [max $side(cmfb,0) $side(cmfb,1)] \
        vdd_strap [expr {abs($port_a(vdd)) / 2.0}] \
        vdd_rail [expr {abs($port_a(vdd))}] \
        vss_rail [expr {abs($port_a(vss))}]]
    dict for {branch current} $result {
        dict set result $branch [expr {1e3 * $current}]
    }
    return $result
}

proc branches::max {args} {
    return [tcl::mathfunc::max {*}$args]
}

# ratio of each simulated branch to its table entry; every entry must be read
proc branches::ratios {currents table} {
    set result [dict create]
    dict for {branch entry} $table {
        if {![dict exists $currents $branch]} {
            fail "table branch $branch is not read by this bench"
        }
        dict set result $branch [expr {[dict get $currents $branch] / $entry}]
    }
    dict for {branch current} $currents {
        if {![dict exists $table $branch]} {
            fail "$branch is not in the current table"
        }
    }
    return $result
}

proc branches::main {root} {
    set run [mixer::environment SIGNOFF_DIR]
    set netlist [mixer::environment SIGNOFF_NETLIST]
    set channel [open $netlist r]
    set plan [plan [devices [read $channel]]]
    close $channel

    set channel [open [file join $run branches.sp] w]
    puts -nonewline $channel [deck $root [mixer::environment SIGNOFF_HEADER] $netlist \
        [mixer::environment SIGNOFF_VDD] $plan]
    close $channel
    mixer::ngspice $run branches.sp

    set table [current_table::table [file join $root layout mixer_core.tcl]]
    set worst [dict create]
    foreach code {low high} {
        dict for {branch current} [currents [raw::read [file join $run $code.raw]] $plan] {
            if {![dict exists $worst $branch] || $current > [dict get $worst $branch]} {
                dict set worst $branch $current
            }
        }
    }
    set ratios [ratios $worst $table]
    dict for {branch ratio} $ratios {
        puts "${branch}_ma = [format %.3f [dict get $worst $branch]]"
        puts "${branch}_ratio = [format %.3f $ratio]"
    }
    puts "current_table_ratio = [format %.3f [max {*}[dict values $ratios]]]"
}

if {[info script] eq $::argv0} {
    mixer::run {branches::main $root}
}
