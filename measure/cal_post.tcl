source [file join [file dirname [info script]] mixer.tcl]

mixer::run {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    mixer::print [mixer::calibration [raw::read [file join $env(SIGNOFF_DIR) cal.raw]]]
}
