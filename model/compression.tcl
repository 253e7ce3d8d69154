set root [pwd]
source [file join $root model model.tcl]

# gain drop from -30 dBm to -15 dBm, model against transistors
proc model::compression {} {
    prepare
    set parameters [fit]
    compile $parameters
    set model_small [model_gain [fit::amplitude -30.0]]
    set model_large [model_gain [fit::amplitude -15.0]]
    set transistor_small [transistor_gain -30.0]
    set transistor_large [transistor_gain -15.0]
    set model_drop [expr {$model_small - $model_large}]
    set transistor_drop [expr {$transistor_small - $transistor_large}]
    mixer::print [dict create \
        model_gain_30_db [format %.3f $model_small] \
        model_gain_15_db [format %.3f $model_large] \
        transistor_gain_30_db [format %.3f $transistor_small] \
        transistor_gain_15_db [format %.3f $transistor_large] \
        model_drop_db [format %.3f $model_drop] \
        transistor_drop_db [format %.3f $transistor_drop] \
        drop_error_db [format %.3f [expr {$model_drop - $transistor_drop}]]]
    print_parameters $parameters
}

mixer::run model::compression
