source [file join [file dirname [info script]] mixer.tcl]

# the other benches release RST_N at 255 ns
set release 255e-9

mixer::run {
    set data [mixer::bench_raw lo_start.raw]
    set time [raw::vector $data time]
    set error [mixer::common_mode_error $data]
    set feedback [raw::vector $data v(xdut.vcmfb)]
    set bound [expr {1e-3 * [lindex [raw::vector $data settle_bound_mv] 0]}]
    set window [mixer::lo_periods $release 10]

    mixer::print [dict create \
        settle_ns [expr {1e9 * [mixer::settle_time $data $bound]}] \
        cm_error_start_mv [expr {1000.0 * [lindex $error 0]}] \
        vcmfb_start_v [lindex $feedback 0] \
        cm_error_release_mv [expr {1000.0 * [signal::mean $time $error {*}$window]}] \
        vcmfb_release_v [signal::mean $time $feedback {*}$window]]
}
