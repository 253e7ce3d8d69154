source [file join [file dirname [info script]] mixer.tcl]

# the common-mode loop takes a few hundred ns to settle in some dies
mixer::run {
    set data [mixer::bench_raw lo_leak.raw]
    puts "lo_at_rf_dbm = [mixer::lo_at_rf $data 400e-9 600e-9]"
}
