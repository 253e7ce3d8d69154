package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout branch_currents.tcl]

set work [file join $root build tests branches]
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * max(1.0, abs($expected))}
}

# an extraction of the core's shape, drain and source in either order,
# with dummies, a capacitor and a continued line
set netlist {* mixer_core, extracted
.subckt mixer_core RFP RFN LOP LON IFP IFN FP FN IBRF VLO VBP VCMFB VCAS CMS VDD VSS
XM0 FP VCAS IFP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=216 nf=36
XM1 FN VCAS IFN VDD sky130_fd_pr__pfet_01v8_lvt
+ l=0.35 w=216 nf=36
XM2 DN GN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=22 nf=11
XM9 DP GP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=22 nf=11
XM3 DN GLP FN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=10
XM4 DP GLN FN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=10
XM10 DP GLP FP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=10
XM11 DN GLN FP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=10
XM5 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=480 nf=30
XM8 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=480 nf=30
XM12 FP VCMFB SCP VDD sky130_fd_pr__pfet_01v8 l=0.25 w=32 nf=4
XM16 FN VCMFB SCN VDD sky130_fd_pr__pfet_01v8 l=0.25 w=32 nf=4
XM15 a_n129_3840# IBRF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4
XM6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4
XM7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 nf=4
X175 IFP VSS VSS sky130_fd_pr__res_high_po_2p85 l=41.8
X146 VSS IFN VSS sky130_fd_pr__res_high_po_2p85 l=41.8
X50 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=41.8
X111 VDD SCN VSS sky130_fd_pr__res_high_po_1p41 l=6.1
X242 VDD SCP VSS sky130_fd_pr__res_high_po_1p41 l=6.1
X45 GLP LOP sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 FP VSS 1f
.ends mixer_core
}

# 0.5 mA a pair side, split evenly in the quad; 0.6 mA from each fixed
# source and 0.2 mA from each CMFB part, 10 uA of DAC into FP; 0.2 mA in
# the mirror
set currents {
    i_xm9 5.0e-4 i_xm2 5.0e-4
    i_xm10 2.5e-4 i_xm11 2.5e-4 i_xm3 2.5e-4 i_xm4 2.5e-4
    i_xm5 6.0e-4 i_xm8 6.0e-4 i_xm12 2.0e-4 i_xm16 2.0e-4
    i_xm0 3.1e-4 i_xm1 3.0e-4
    i_x175 3.1e-4 i_x146 -3.0e-4
    i_xm15 2.0e-4
    i(vport_vdd) 1.6e-3 i(vport_vss) 1.81e-3 i(vport_ibrf) 2.0e-4
    i(vport_fp) 1.0e-5 i(vport_fn) 0.0
}

proc data {changes} {
    set result [dict create]
    dict for {name value} [dict merge $::currents $changes] {
        dict set result $name [list $value]
    }
    return $result
}

test branches-1 {the devices of each side are found by their nets} -body {
    set plan [branches::plan [branches::devices $netlist]]
    lmap entry $plan {list [lindex $entry 0] [lindex $entry 1] [lmap device [lindex $entry 2] {lindex $device 0}]}
} -result {{pair 0 xm9} {pair 1 xm2} {quad 0 {xm10 xm11}} {quad 1 {xm3 xm4}} {fold 0 {xm5 xm12}} {fold 1 {xm8 xm16}} {cmfb 0 xm12} {cmfb 1 xm16} {cascode 0 xm0} {cascode 1 xm1} {load 0 x175} {load 1 x146} {mirror 0 xm15}}

test branches-2 {branch currents in mA from known device and port currents} -body {
    set plan [branches::plan [branches::devices $netlist]]
    set result [branches::currents [data {}] $plan]
    set expected {
        pair_drain 0.5 pair_source 0.6 vss_trunk 0.6 mirror 0.2 quad_drain 0.5
        fold_source 0.8 cascode 0.31 load 0.31 cmfb 0.2 vdd_strap 0.8 vdd_rail 1.6 vss_rail 1.81
    }
    set wrong {}
    dict for {branch value} $expected {
        if {![near [dict get $result $branch] $value]} {
            lappend wrong $branch [dict get $result $branch]
        }
    }
    list [dict size $result] $wrong
} -result {12 {}}

test branches-3 {the ratios to the table, and its worst} -body {
    set table [current_table::table [write table.tcl "drc off\narray set current \{\n    pair_drain 0.5\n    load 0.25\n\}\n"]]
    set ratios [branches::ratios {pair_drain 0.45 load 0.31} $table]
    list [near [dict get $ratios pair_drain] 0.9] [near [dict get $ratios load] 1.24]
} -result {1 1}

test branches-4 {a device whose current the ports do not account for fails} -body {
    set plan [branches::plan [branches::devices $netlist]]
    branches::currents [data {i_xm5 7.0e-4}] $plan
} -returnCodes error -match glob -result {supply: the devices carry*}

test branches-5 {an extraction without the labelled pair gate cannot be read} -body {
    branches::plan [branches::devices [string map {" GP " " a_12_40# "} $netlist]]
} -returnCodes error -match glob -result {no MOS of the extraction has its gate on GP and a terminal on DP}

test branches-6 {a netlist without the core fails} -body {
    branches::devices [string map {mixer_core mixer_top} $netlist]
} -returnCodes error -result {the netlist holds 0 mixer_core subcircuits, not one}

test branches-7 {a missing vector or one of many points fails} -body {
    set plan [branches::plan [branches::devices $netlist]]
    set missing [catch {branches::currents [dict remove [data {}] i_xm16] $plan} first]
    set sweep [data {}]
    dict set sweep i_xm9 {5.0e-4 5.1e-4}
    set many [catch {branches::currents $sweep $plan} second]
    list $missing [string match {no vector i_xm16*} $first] $many [string match {i_xm9 holds 2 points*} $second]
} -result {1 1 1 1}

test branches-8 {a garbled, empty or missing table fails} -body {
    set garbled [catch {current_table::table [write garbled.tcl "array set current \{\n    pair_drain 0,54\n\}\n"]} first]
    set empty [catch {current_table::table [write empty.tcl "array set current \{\n\}\n"]} second]
    set missing [catch {current_table::table [file join $work none.tcl]} third]
    list $garbled $first $empty $second $missing
} -match glob -result {1 {unparsed line*'    pair_drain 0,54'} 1 {the current table of * is empty} 1}

test branches-9 {a table branch that the bench does not read fails, and so does one it lacks} -body {
    set unread [catch {branches::ratios {load 0.3} {load 0.4 sump 0.1}} first]
    set extra [catch {branches::ratios {load 0.3 mirror 0.2} {load 0.4}} second]
    list $unread $first $extra $second
} -result {1 {table branch sump is not read by this bench} 1 {mirror is not in the current table}}

cleanupTests
