set root [pwd]
source [file join $root model model.tcl]

# gain drop from -30 dBm to -15 dBm and -10 dBm, model against transistors
proc model::compression {} {
    prepare
    set parameters [fit]
    compile $parameters
    set figures [dict create]
    foreach dbm {-30 -15 -10} {
        set name [string trimleft $dbm -]
        dict set model $dbm [model_gain [fit::amplitude $dbm]]
        dict set transistor $dbm [transistor_gain $dbm]
        dict set figures model_gain_${name}_db [format %.3f [dict get $model $dbm]]
        dict set figures transistor_gain_${name}_db [format %.3f [dict get $transistor $dbm]]
    }
    foreach dbm {-15 -10} {
        set name [string trimleft $dbm -]
        set model_drop [expr {[dict get $model -30] - [dict get $model $dbm]}]
        set transistor_drop [expr {[dict get $transistor -30] - [dict get $transistor $dbm]}]
        dict set figures model_drop_${name}_db [format %.3f $model_drop]
        dict set figures transistor_drop_${name}_db [format %.3f $transistor_drop]
        dict set figures drop_error_${name}_db [format %.3f [expr {$model_drop - $transistor_drop}]]
    }
    mixer::print $figures
    print_parameters $parameters
}

mixer::run model::compression
