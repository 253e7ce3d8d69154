package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure mixer.tcl]
source [file join $root tests cases make_raw.tcl]

set work [file join $root build tests]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# known tones
cases::mixer [file join $work gain_14db.raw] 28.28e-3 5.0 40.0
cases::mixer [file join $work gain_8db.raw] 28.28e-3 2.5 -40.0
cases::mixer [file join $work lo_swapped.raw] 28.28e-3 5.0 40.0 180.0
cases::mixer [file join $work lo_leak.raw] 28.28e-3 5.0 40.0 0.0 20e-6

test conversion-1 {a gain of 5 reads 13.98 dB at 40 degrees} -body {
    set figures [mixer::conversion [raw::read [file join $work gain_14db.raw]]]
    list [near [dict get $figures gain_db] 13.979 0.05] [near [dict get $figures gain_phase_deg] 40.0 1.0] \
        [near [dict get $figures rf_mv] 28.28 0.3]
} -result {1 1 1}

test conversion-2 {half the gain reads 6 dB less and the phase keeps its sign} -body {
    set figures [mixer::conversion [raw::read [file join $work gain_8db.raw]]]
    list [near [dict get $figures gain_db] 7.959 0.05] [near [dict get $figures gain_phase_deg] -40.0 1.0]
} -result {1 1}

test conversion-3 {an LO swapped against the IF turns the gain phase by 180 degrees} -body {
    set figures [mixer::conversion [raw::read [file join $work lo_swapped.raw]]]
    list [near [dict get $figures gain_db] 13.979 0.05] [near [dict get $figures gain_phase_deg] -140.0 1.0]
} -result {1 1}

test conversion-4 {20 uV of LO across the RF pins reads -87 dBm beside a 28 mV RF tone} -body {
    set leaky [mixer::conversion [raw::read [file join $work lo_leak.raw]]]
    set clean [mixer::conversion [raw::read [file join $work gain_14db.raw]]]
    list [near [dict get $leaky lo_at_rf_dbm] -86.99 0.3] [expr {[dict get $clean lo_at_rf_dbm] < -120.0}] \
        [near [dict get $leaky gain_db] 13.979 0.05]
} -result {1 1 1}

# the LO alone, as the LO-leak bench sees it
file mkdir [file join $work lo_alone] [file join $work lo_none]
cases::mixer [file join $work lo_alone lo_leak.raw] 0.0 5.0 40.0 0.0 20e-6

proc lo_leak_post {folder} {
    set ::env(SIGNOFF_DIR) [file join $::work $folder]
    set status [catch {exec tclsh [file join $::root measure lo_leak_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

test lo_leak-1 {20 uV of LO alone reads -87 dBm from the bench's post step} -body {
    lassign [lo_leak_post lo_alone] status output
    list $status [regexp {^lo_at_rf_dbm = (\S+)$} $output -> value] [near $value -86.99 0.3]
} -result {0 1 1}

test lo_leak-2 {a window of part of an LO period fails} -body {
    mixer::lo_at_rf [raw::read [file join $work lo_alone lo_leak.raw]] 400e-9 550e-9
} -returnCodes error -match glob -result {*367.5000 periods*}

test lo_leak-3 {the post step fails without its raw file} -body {
    lo_leak_post lo_none
} -match glob -result {1 {error: raw file */lo_none/lo_leak.raw: not found*}}

# worst of several
cases::margins [file join $work margins_a.raw] 0.05 0.12
cases::margins [file join $work margins_b.raw] 0.12 0.05

test margins-1 {the least margin is found whichever device holds it} -body {
    set devices {m1 m1 m2 m2}
    set first [mixer::margins [raw::read [file join $work margins_a.raw]] $devices]
    set second [mixer::margins [raw::read [file join $work margins_b.raw]] $devices]
    list [lindex [signal::least $first] 0] [near [lindex [signal::least $first] 1] 0.05 0.002] \
        [lindex [signal::least $second] 0] [near [lindex [signal::least $second] 1] 0.05 0.002]
} -result {m1 1 m2 1}

test least-1 {least in both orders} -body {
    list [signal::least {a 1.0 b 2.0}] [signal::least {a 2.0 b 1.0}] [signal::least {a -3.0 b 2.0}]
} -result {{a 1.0} {b 1.0} {a -3.0}}

# calibration
cases::calibration [file join $work search.raw] 0.060 -0.003 1.76e-6 37
cases::calibration [file join $work search_negative.raw] -0.045 0.002 1.76e-6 12
cases::calibration [file join $work search_unfinished.raw] 0.060 0.060 2.1e-6 32

test calibration-1 {offsets, cycles and code of a finished search} -body {
    set figures [mixer::calibration [raw::read [file join $work search.raw]]]
    list [near [dict get $figures offset_before_mv] 60.0 0.01] [near [dict get $figures offset_after_mv] 3.0 0.01] \
        [dict get $figures cycles] [dict get $figures code]
} -result {1 1 15 37}

test calibration-2 {the offset before trim keeps its sign, after trim it is a magnitude} -body {
    set figures [mixer::calibration [raw::read [file join $work search_negative.raw]]]
    list [near [dict get $figures offset_before_mv] -45.0 0.01] [near [dict get $figures offset_after_mv] 2.0 0.01] \
        [dict get $figures code]
} -result {1 1 12}

test calibration-3 {a search without DONE fails} -body {
    mixer::calibration [raw::read [file join $work search_unfinished.raw]]
} -returnCodes error -match glob -result {DONE never rises*}

# comparator decisions, DEC high for IFP above IFN
cases::decisions [file join $work decisions_one.raw] {{20 1} {-10 0} {5 1} {-1.7 1} {1.2 1} {-0.6 0}}
cases::decisions [file join $work decisions_large_first.raw] {{15 1} {-3.3 1} {4 1} {1.6 0} {-2 0}}
cases::decisions [file join $work decisions_large_last.raw] {{15 1} {1.6 0} {4 1} {-3.3 1} {-2 0}}
cases::decisions [file join $work decisions_right.raw] {{8 1} {-4 0} {2 1} {-0.3 0} {-12 1 0}}
cases::decisions [file join $work decisions_undecided.raw] {{8 1} {-4 x} {2 1}}
cases::decisions [file join $work decisions_disabled.raw] {{8 1 0} {-4 0 0}}

test decisions-1 {one input of -1.7 mV decided positive reads 1.7 mV} -body {
    near [mixer::decision_error [raw::read [file join $work decisions_one.raw]]] 1.7 0.01
} -result 1

test decisions-2 {the larger wrong decision is found in either order and either sign} -body {
    list [near [mixer::decision_error [raw::read [file join $work decisions_large_first.raw]]] 3.3 0.01] \
        [near [mixer::decision_error [raw::read [file join $work decisions_large_last.raw]]] 3.3 0.01]
} -result {1 1}

test decisions-3 {right decisions read 0, and a decision with CMP_EN low is not counted} -body {
    mixer::decision_error [raw::read [file join $work decisions_right.raw]]
} -result 0.0

test decisions-4 {DEC at mid-rail fails} -body {
    mixer::decision_error [raw::read [file join $work decisions_undecided.raw]]
} -returnCodes error -match glob -result {DEC undecided*}

test decisions-5 {a comparator that never evaluates fails} -body {
    mixer::decision_error [raw::read [file join $work decisions_disabled.raw]]
} -returnCodes error -match glob -result {*never evaluated*}

test decisions-6 {a raw file without DEC fails} -body {
    set path [file join $work decisions_no_dec.raw]
    cases::write_raw $path {v(ifp) v(ifn) v(vdd) v(clk) v(xdut.cmp_en)} 1e-9 400e-9 \
        {apply {{t} {list 0.901 0.899 1.8 [expr {fmod($t, 100e-9) < 60e-9 ? 1.8 : 0.0}] 1.8}}}
    mixer::decision_error [raw::read $path]
} -returnCodes error -match glob -result {no vector v(xdut.dec)*}

# comparator kickback
cases::kick [file join $work kick.raw] {{-46 30 1.5 1} {-46 30 -0.4 0} {-46 30 1.5 1}}
cases::kick [file join $work kick_large_first.raw] {{-35 10 -2.5 1} {-20 10 1 1}}
cases::kick [file join $work kick_large_last.raw] {{-20 10 1 1} {-35 10 -2.5 1}}
cases::kick [file join $work kick_falling.raw] {{-5 12 0 1} {-5 8 0 1}}
cases::kick [file join $work kick_dropped.raw] {{-5 5 0.5 1} {-5 5 6 0} {-5 5 0.5 1}}
cases::kick [file join $work kick_drifting.raw] {{0 0 0 1} {0 0 0 1}} 0.1
cases::kick [file join $work kick_cut.raw] {{-46 30 1.5 1}} 0.0 265e-9
cases::kick [file join $work kick_disabled.raw] {}

test kick-1 {46 mV on both outputs reads 46 mV common mode, and 1.5 mV across them reads 1.5 mV} -body {
    set figures [mixer::kick [raw::read [file join $work kick.raw]]]
    list [near [dict get $figures kick_cm_mv] 46.0 0.01] [near [dict get $figures kick_diff_mv] 1.5 0.01] \
        [near [dict get $figures decision_cm_v] 0.854 1e-4]
} -result {1 1 1}

test kick-2 {the larger kick is found in either order, and a negative one reads as its size} -body {
    set first [mixer::kick [raw::read [file join $work kick_large_first.raw]]]
    set last [mixer::kick [raw::read [file join $work kick_large_last.raw]]]
    list [near [dict get $first kick_cm_mv] 35.0 0.01] [near [dict get $last kick_cm_mv] 35.0 0.01] \
        [near [dict get $first kick_diff_mv] 2.5 0.01] [near [dict get $last kick_diff_mv] 2.5 0.01]
} -result {1 1 1 1}

test kick-3 {a kick at the falling edge counts, and the decision common mode is taken after the rising edge} -body {
    set figures [mixer::kick [raw::read [file join $work kick_falling.raw]]]
    list [near [dict get $figures kick_cm_mv] 12.0 0.01] [near [dict get $figures decision_cm_v] 0.895 1e-4]
} -result {1 1}

test kick-4 {a differential kick in a settling cycle is not counted} -body {
    near [dict get [mixer::kick [raw::read [file join $work kick_dropped.raw]]] kick_diff_mv] 0.5 0.01
} -result 1

test kick-5 {an input still settling by 0.1 mV/ns reads no differential kick} -body {
    expr {[dict get [mixer::kick [raw::read [file join $work kick_drifting.raw]]] kick_diff_mv] < 0.01}
} -result 1

test kick-6 {a run that stops within 10 ns of a CLK edge fails} -body {
    mixer::kick [raw::read [file join $work kick_cut.raw]]
} -returnCodes error -match glob -result {*within 10 ns*}

test kick-7 {a comparator that never evaluates fails} -body {
    mixer::kick [raw::read [file join $work kick_disabled.raw]]
} -returnCodes error -match glob -result {*never evaluated*}

# bad input
cases::garbled [file join $work garbled.raw]
cases::truncated [file join $work truncated.raw]

test raw-1 {a missing raw file fails} -body {
    catch {raw::read [file join $work absent.raw]} message options
    list [dict get $options -errorcode] [string match {*not found} $message]
} -result {{RAW MISSING} 1}

test raw-2 {a garbled value fails} -body {
    catch {raw::read [file join $work garbled.raw]} message options
    list [dict get $options -errorcode] [string match {*is not a number} $message]
} -result {{RAW GARBLED} 1}

test raw-3 {a file cut short fails} -body {
    catch {raw::read [file join $work truncated.raw]} message options
    list [dict get $options -errorcode] [string match {*cut short} $message]
} -result {{RAW GARBLED} 1}

test raw-4 {a vector not in the file fails} -body {
    raw::vector [raw::read [file join $work margins_a.raw]] v(ifp)
} -returnCodes error -match glob -result {no vector v(ifp)*}

test post-1 {the gain script exits non-zero without its raw file} -body {
    set empty [file join $work empty]
    file mkdir $empty
    set code [catch {exec env SIGNOFF_DIR=$empty tclsh [file join $root measure gain_post.tcl] 2>@1} message]
    list $code [string match {*not found*} $message]
} -result {1 1}

test post-2 {the calibration script exits non-zero on a garbled raw file} -body {
    set garbled [file join $work garbled]
    file mkdir $garbled
    file copy -force [file join $work garbled.raw] [file join $garbled cal.raw]
    set code [catch {exec env SIGNOFF_DIR=$garbled tclsh [file join $root measure cal_post.tcl] 2>@1} message]
    list $code [string match {*not a number*} $message]
} -result {1 1}

test post-3 {the calibration script prints the decision error with the other figures} -body {
    set finished [file join $work finished]
    file mkdir $finished
    file copy -force [file join $work search.raw] [file join $finished cal.raw]
    set output [exec env SIGNOFF_DIR=$finished tclsh [file join $root measure cal_post.tcl]]
    list [regexp -line {^code = 37$} $output] [regexp -line {^decision_error_mv = 0.0$} $output]
} -result {1 1}

cleanupTests
