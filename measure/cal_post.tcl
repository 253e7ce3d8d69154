source [file join [file dirname [info script]] mixer.tcl]

mixer::run {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set data [raw::read [file join $env(SIGNOFF_DIR) cal.raw]]
    mixer::print [mixer::calibration $data]
    mixer::print [dict create decision_error_mv [mixer::decision_error $data]]
}
