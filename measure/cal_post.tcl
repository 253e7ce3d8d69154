source [file join [file dirname [info script]] mixer.tcl]

mixer::run {
    set data [mixer::bench_raw cal.raw]
    mixer::print [mixer::calibration $data]
    mixer::print [dict create decision_error_mv [mixer::decision_error $data]]
    mixer::print [mixer::kick $data]
    mixer::print [mixer::common_mode_loop $data]
}
