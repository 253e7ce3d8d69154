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

# period means
test period-means-1 {a ramp reads its mid values, and a partial last period is dropped} -body {
    signal::period_means {0 1 2 3 4} {0 1 2 3 4} 0.5 1.5
} -result {1.25 2.75}

test period-means-2 {LO ripple averages out over each period} -body {
    set time {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend time $t
        lappend values [expr {0.2 + 0.05 * sin(2 * acos(-1) * 2.45e9 * $t)}]
    }
    set means [signal::period_means $time $values 0.0 [expr {1 / 2.45e9}]]
    list [llength $means] [near [tcl::mathfunc::min {*}$means] 0.2 1e-5] [near [tcl::mathfunc::max {*}$means] 0.2 1e-5]
} -result {9 1 1}

# common-mode loop of the calibration run
cases::loop [file join $work loop_a.raw] -30.0 4.0 300e-9 {{0.35 280e-9} {0.6 450e-9}} {0.04 280e-9} {0.09 400e-9}
cases::loop [file join $work loop_b.raw] 25.0 -6.0 300e-9 {{0.6 280e-9} {0.35 450e-9}} {0.09 280e-9} {0.04 400e-9}
cases::loop [file join $work loop_late.raw] -30.0 4.0 450e-9 {{0.35 280e-9}} {0.04 280e-9} {0.09 400e-9}
cases::loop [file join $work loop_no_scn.raw] -30.0 4.0 300e-9 {{0.35 280e-9}} {0.04 280e-9} {0.09 400e-9} \
    {v(ifp) v(ifn) v(vdd) v(rst_n) v(done) v(xdut.vcmfb) v(xdut.vcmref) v(xdut.xcore.scp) v(xdut.xcore.scp2)}

test loop-1 {errors keep their sign, and the least VCMFB and drop ignore the first 10 ns} -body {
    set figures [mixer::common_mode_loop [raw::read [file join $work loop_a.raw]]]
    list [near [dict get $figures cm_error_release_mv] -30.0 0.1] [near [dict get $figures cm_error_done_mv] 4.0 0.1] \
        [near [dict get $figures vcmfb_low_margin_v] 0.35 1e-3] [near [dict get $figures cmfb_cutoff_margin_mv] 40.0 0.5]
} -result {1 1 1 1}

test loop-2 {the least VCMFB and the lesser drop are found in the other order} -body {
    set figures [mixer::common_mode_loop [raw::read [file join $work loop_b.raw]]]
    list [near [dict get $figures cm_error_release_mv] 25.0 0.1] [near [dict get $figures cm_error_done_mv] -6.0 0.1] \
        [near [dict get $figures vcmfb_low_margin_v] 0.35 1e-3] [near [dict get $figures cmfb_cutoff_margin_mv] 40.0 0.5]
} -result {1 1 1 1}

test loop-3 {a run that ends too soon after DONE fails} -body {
    mixer::common_mode_loop [raw::read [file join $work loop_late.raw]]
} -returnCodes error -match glob -result {*after DONE*}

test loop-4 {a raw file without SCN fails} -body {
    mixer::common_mode_loop [raw::read [file join $work loop_no_scn.raw]]
} -returnCodes error -match glob -result {no vector v(xdut.xcore.scn)*}

test loop-5 {a search without DONE fails} -body {
    mixer::common_mode_loop [raw::read [file join $work search_unfinished_loop.raw]]
} -setup {
    cases::calibration [file join $work search_unfinished_loop.raw] 0.060 0.060 2.1e-6 32
} -returnCodes error -match glob -result {DONE never rises*}

# LO-start step
cases::lo_start [file join $work lo_start.raw] -150.0 400e-9 15.0
cases::lo_start [file join $work lo_start_bump.raw] -150.0 400e-9 25.0
cases::lo_start [file join $work lo_start_wide.raw] -150.0 400e-9 25.0 30.0
cases::lo_start [file join $work lo_start_never.raw] -30.0 2e-6 0.0
cases::lo_start [file join $work lo_start_late.raw] -150.0 580e-9 0.0

test settle-1 {a ramp from -150 mV crosses 20 mV at 360 ns under 50 mV of LO ripple} -body {
    near [mixer::settle_time [raw::read [file join $work lo_start.raw]] 0.020] 360e-9 0.5e-9
} -result 1

test settle-2 {a later excursion beyond the bound moves the settle time, a wider bound does not} -body {
    set data [raw::read [file join $work lo_start_bump.raw]]
    list [near [mixer::settle_time $data 0.020] 460e-9 0.5e-9] [near [mixer::settle_time $data 0.030] 340e-9 0.5e-9]
} -result {1 1}

test settle-3 {a common mode that never comes within the bound fails} -body {
    mixer::settle_time [raw::read [file join $work lo_start_never.raw]] 0.020
} -returnCodes error -match glob -result {*not within 20.0 mV*}

test settle-4 {a common mode that settles within 100 ns of the end fails} -body {
    mixer::settle_time [raw::read [file join $work lo_start_late.raw]] 0.020
} -returnCodes error -match glob -result {*last 100 ns*}

# post steps
test post-1 {the LO-start script reads its bound from the raw file and prints the figures at 255 ns} -body {
    set folder [file join $work lo_start_wide]
    file mkdir $folder
    file copy -force [file join $work lo_start_wide.raw] [file join $folder lo_start.raw]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root measure lo_start_post.tcl]]
    regexp -line {^settle_ns = (\S+)$} $output -> settle
    regexp -line {^cm_error_release_mv = (\S+)$} $output -> error
    regexp -line {^vcmfb_release_v = (\S+)$} $output -> feedback
    list [near $settle 340.0 0.5] [near $error -73.5 0.2] [near $feedback 0.778 0.002]
} -result {1 1 1}

test post-2 {the LO-start script exits non-zero without its raw file} -body {
    set empty [file join $work lo_start_empty]
    file mkdir $empty
    set code [catch {exec env SIGNOFF_DIR=$empty tclsh [file join $root measure lo_start_post.tcl] 2>@1} message]
    list $code [string match {*not found*} $message]
} -result {1 1}

test post-3 {the LO-start script exits non-zero on a garbled raw file} -body {
    set garbled [file join $work lo_start_garbled]
    file mkdir $garbled
    cases::garbled [file join $garbled lo_start.raw]
    set code [catch {exec env SIGNOFF_DIR=$garbled tclsh [file join $root measure lo_start_post.tcl] 2>@1} message]
    list $code [string match {*not a number*} $message]
} -result {1 1}

test post-4 {the calibration script prints the common-mode loop figures} -body {
    set folder [file join $work loop_post]
    file mkdir $folder
    cases::calibration [file join $folder cal.raw] 0.060 -0.003 1.76e-6 37
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root measure cal_post.tcl]]
    regexp -line {^cm_error_release_mv = (\S+)$} $output -> error
    regexp -line {^vcmfb_low_margin_v = (\S+)$} $output -> feedback
    regexp -line {^cmfb_cutoff_margin_mv = (\S+)$} $output -> drop
    list [near $error 0.0 0.01] [near $feedback 1.0 1e-6] [near $drop 100.0 0.01]
} -result {1 1 1}

cleanupTests
