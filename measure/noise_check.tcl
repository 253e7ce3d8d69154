source [file join [file dirname [info script]] noise.tcl]

namespace eval noise {
    variable check_step 10e-12
    variable check_gain 100.0
    variable check_window {0.5e-6 12.5e-6}
    variable check_samples 24000
    variable check_band {0.5e6 10e6}
}

proc noise::write_parameters {run sigma} {
    variable check_step
    set channel [open [file join $run check.spice] w]
    puts $channel ".param check_step=$check_step"
    puts $channel ".param check_sigma=$sigma"
    close $channel
}

# frequency and value columns that wrdata wrote
proc noise::table {path} {
    if {![file exists $path]} {
        return -code error "$path: not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            return -code error "$path: unreadable line '$line'"
        }
        lappend table [number frequency [lindex $line 0]] [number value [lindex $line 1]]
    }
    if {[llength $table] < 4} {
        return -code error "$path holds fewer than two points"
    }
    return $table
}

# measured over predicted density of the checked path, summed over the band
proc noise::compare {spectrum transimpedance sigma h_lower h_upper} {
    variable check_step
    set measured 0.0
    set predicted 0.0
    foreach {frequency density} $spectrum {
        set current [expr {[held_density $sigma $check_step [expr {$mixer::lo_hz - $frequency}]] * $h_lower ** 2 + \
                           [held_density $sigma $check_step [expr {$mixer::lo_hz + $frequency}]] * $h_upper ** 2}]
        set measured [expr {$measured + $density}]
        set predicted [expr {$predicted + [commutated $current [interpolate $transimpedance $frequency]]}]
    }
    set bins [expr {[llength $spectrum] / 2}]
    return [dict create \
        check_bins $bins \
        check_measured_nv [nv [expr {$measured / $bins}]] \
        check_predicted_nv [nv [expr {$predicted / $bins}]] \
        check_ratio_db [format %.2f [expr {10.0 * log10($measured / $predicted)}]]]
}

proc noise::check {root} {
    variable check_step
    variable check_gain
    variable check_window
    variable check_samples
    variable check_band
    set run [prepare $root {noise.sp noise_check_ac.sp noise_check_tran.sp}]

    # source sized from the drain noise of M1 in the estimate's own run
    mixer::ngspice $run noise.sp
    write_parameters $run 0
    set transfer [echoed [mixer::ngspice $run noise_check_ac.sp] {h_lower h_upper}]
    set upper [contributions [raw::read [file join $run noise_upper.raw]]]
    set drain [expr {[dict get $upper xgm.xm1 total] / [dict get $transfer h_upper] ** 2}]
    set sigma [expr {sqrt($check_gain * $drain / (2.0 * $check_step))}]
    write_parameters $run $sigma

    mixer::ngspice $run noise_check_tran.sp
    set data [raw::read [file join $run check.raw]]
    lassign $check_window t0 t1
    lassign $check_band low high
    set spectrum [periodogram [raw::vector $data time] [mixer::differential $data v(ifp) v(ifn)] \
                      $t0 $t1 $check_samples $low $high]
    set figures [compare $spectrum [table [file join $run transimpedance.txt]] $sigma \
                     [dict get $transfer h_lower] [dict get $transfer h_upper]]
    mixer::print [dict merge [dict create \
        check_sigma_ua [format %.3f [expr {1e6 * $sigma}]] \
        check_drain_pa [format %.3f [expr {1e12 * sqrt($drain)}]]] $figures]
}

if {[info script] eq $::argv0} {
    mixer::run {noise::check [pwd]}
}
