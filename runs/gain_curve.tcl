set root [pwd]
source [file join $root model model.tcl]

namespace eval curve {
    variable transistor_powers {-30.0 -20.0 -15.0 -10.0 -5.0}
}

proc curve::name {prefix power} {
    return "${prefix}_[expr {round(abs($power))}]_db"
}

# model gain over the whole sweep and transistor gain at a few points,
# both written to gain_curve.csv in the run folder
proc curve::main {} {
    variable transistor_powers
    set model_powers {}
    for {set step -80} {$step <= 0} {incr step} {
        lappend model_powers [format %.1f [expr {0.5 * $step}]]
    }

    model::prepare
    set parameters [model::fit]
    model::compile $parameters

    set model [dict create]
    foreach power $model_powers {
        dict set model $power [model::model_gain [fit::amplitude $power]]
    }
    set transistor [dict create]
    foreach power $transistor_powers {
        dict set transistor $power [model::transistor_gain $power]
    }

    set text "rf_dbm,model_gain_db,transistor_gain_db\n"
    foreach power $model_powers {
        set measured ""
        if {[dict exists $transistor $power]} {
            set measured [format %.3f [dict get $transistor $power]]
        }
        append text [format "%s,%.3f,%s\n" $power [dict get $model $power] $measured]
    }
    model::write gain_curve.csv $text

    # compression of the model from -30 dBm upwards
    set powers {}
    set gains {}
    foreach power $model_powers {
        if {$power >= -30} {
            lappend powers $power
            lappend gains [dict get $model $power]
        }
    }

    # the transistor points lie 5 dB apart, so theirs is a coarse interpolation
    set figures [dict create \
        model_ip1db_dbm [format %.2f [fit::compression $powers $gains]] \
        transistor_ip1db_dbm [format %.2f [fit::compression $transistor_powers [dict values $transistor]]]]
    foreach power $transistor_powers {
        dict set figures [name model_gain $power] [format %.3f [dict get $model $power]]
        dict set figures [name transistor_gain $power] [format %.3f [dict get $transistor $power]]
    }
    mixer::print $figures
    model::print_parameters $parameters
}

mixer::run curve::main
