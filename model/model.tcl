set root [pwd]
source [file join $root measure mixer.tcl]
source [file join $root model fit.tcl]

namespace eval model {
    variable run
    variable benches [file join $::root model benches]

    # The comparator's ramp spans 4.8 mV at its sources (4 mV at the pins).
    # A step of 3.6 mV keeps adjacent ramps overlapping, and 8 steps reach
    # more than 10 sigma of the comparator's offset.
    variable ramp_step 3.6e-3
    variable ramp_steps 8
}

proc model::write {name text} {
    variable run
    set channel [open [file join $run $name] w]
    puts -nonewline $channel $text
    close $channel
}

# runs one deck of model/benches in the run folder; every name in wanted
# must be printed as "name = value", and those of optional are read if printed
proc model::spice {deck {wanted {}} {optional {}}} {
    variable run
    variable benches
    file copy -force [file join $benches $deck.sp] [file join $run $deck.sp]
    set text [mixer::ngspice $run $deck.sp]
    set values [dict create]
    foreach name [concat $wanted $optional] {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            if {$name in $optional} {
                continue
            }
            return -code error "ngspice $deck.sp printed no $name"
        }
        dict set values $name [fit::number $name $value]
    }
    return $values
}

# comparator offset, with the ramp moved a step at a time towards an offset
# that lies outside it
proc model::comparator {} {
    variable ramp_step
    variable ramp_steps
    set centre 0.0
    set direction 0
    for {set step 0} {$step <= $ramp_steps} {incr step} {
        write operating.spice ".param ramp_centre=$centre\n"
        set values [spice comparator {foot_high top_high end_high} {offset_mv}]
        set move [fit::ramp_move {*}[dict values [dict filter $values key *_high]]]
        if {$move == 0} {
            if {![dict exists $values offset_mv]} {
                return -code error "ngspice comparator.sp printed no offset_mv"
            }
            return [dict get $values offset_mv]
        }
        if {$direction != 0 && $move != $direction} {
            return -code error "DEC turned back with the ramp centred on [expr {1e3 * $centre}] mV"
        }
        set direction $move
        set centre [expr {$centre + $move * $ramp_step}]
    }
    set last [expr {1e3 * ($centre - $direction * $ramp_step)}]
    return -code error "the comparator's offset lies beyond the ramp centred on $last mV at its sources"
}

proc model::raw {name} {
    variable run
    return [raw::read [file join $run $name]]
}

# fundamental of positive minus negative over a whole number of periods
proc model::tone {data positive negative frequency t0 t1} {
    set values [mixer::differential $data $positive $negative]
    return [lindex [signal::tone [raw::vector $data time] $values $frequency $t0 $t1] 0]
}

# conversion gain of the model in Icarus at one peak pin voltage
proc model::model_gain {amplitude} {
    variable run
    set output [file join $run model_if.txt]
    file delete $output
    if {[catch {exec vvp -n [file join $run gain_case.vvp] +rf_v=$amplitude +out=$output} message]} {
        return -code error "the model's gain case failed: $message"
    }
    set channel [open $output r]
    set times {}
    set values {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[scan $line {%g %g %n} time value consumed] != 3 || $consumed != [string length $line]} {
            close $channel
            return -code error "unreadable line in the model's output: '$line'"
        }
        lappend times $time
        lappend values $value
    }
    close $channel
    if {[llength $times] < 5000} {
        return -code error "the model's output holds [llength $times] samples, not a whole window"
    }
    set if_amplitude [lindex [signal::tone $times $values $mixer::if_hz 500e-9 1000e-9 5000] 0]
    return [expr {20.0 * log10($if_amplitude / $amplitude)}]
}

# run folder, the listed blocks from signoff and the core leaves from the build
proc model::prepare {} {
    variable run
    global root

    set run [mixer::environment SIGNOFF_DIR]
    cd $run

    write blocks.spice [mixer::core_blocks $root]
    set channel [open [file join $root spice cismix.spice] r]
    set parent [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    write cismix.spice $parent
    write mixer.spice ".include [file join $root spice mixer_core.spice]\n.include cismix.spice\n.include [file join $root benches gain_case.inc]\n"
}

# every parameter of the model from the block benches
proc model::fit {} {
    global root

    # fold and load, trim code and clip
    set fold [spice fold {vfold fold_a vsource offset_32_v offset_half_v offset_0_v offset_63_v
                          z_low_ohm phase_low_rad z_if_ohm phase_if_rad}]
    set parameters [fit::load 10e3 [dict get $fold z_low_ohm] [dict get $fold phase_low_rad] \
                        2e6 [dict get $fold phase_if_rad]]
    set parameters [dict merge $parameters [fit::trim {0 32 63} \
        [list [dict get $fold offset_0_v] [dict get $fold offset_32_v] [dict get $fold offset_63_v]] \
        [dict get $fold offset_half_v]]]
    set sweep [raw fold.raw]
    set drawn [lmap current [raw::vector $sweep i(i-sweep)] {expr {2.0 * $current}}]
    set outputs [signal::difference [raw::vector $sweep v(ifn)] [raw::vector $sweep v(ifp)]]
    set cascode [raw::vector $sweep {i(@m.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt[id])}]
    set parameters [dict merge $parameters [fit::clip $drawn $outputs $cascode]]

    # pair and quad with the quad drains at the fold-node voltage
    write operating.spice ".param vfold=[dict get $fold vfold]\n"
    spice quad
    set data [raw quad.raw]
    set rf [tone $data v(rfp) v(rfn) $mixer::rf_hz 50e-9 550e-9]
    set drawn_if [tone $data i(vqn) i(vqp) $mixer::if_hz 50e-9 550e-9]
    set conversion [expr {$drawn_if / $rf}]
    set time [raw::vector $data time]
    set source [expr {([signal::mean $time [raw::vector $data v(dp)] 50e-9 550e-9] + \
                       [signal::mean $time [raw::vector $data v(dn)] 50e-9 550e-9]) / 2.0}]

    # pair alone, drains at the quad's mean source voltage
    write operating.spice ".param vsource=$source\n"
    spice pair
    set amplitudes {}
    set currents {}
    set t1 [expr {10e-9 + 50.0 / $mixer::rf_hz}]
    foreach k {0 1 2} {
        set data [raw pair$k.raw]
        lappend amplitudes [tone $data v(rfp) v(rfn) $mixer::rf_hz 10e-9 $t1]
        lappend currents [tone $data i(vdn) i(vdp) $mixer::rf_hz 10e-9 $t1]
    }
    set parameters [dict merge $parameters [fit::pair $amplitudes $currents]]
    dict set parameters ETA [fit::efficiency $conversion [dict get $parameters GM]]

    # comparator
    dict set parameters CMP_OFFSET [expr {1e-3 * [comparator]}]
    return $parameters
}

# the model's gain case, compiled with the fitted parameters
proc model::compile {parameters} {
    variable run
    global root
    write model_parameters.svh [fit::parameters $parameters "the [mixer::environment SIGNOFF_CORNER] corner"]
    if {[catch {exec iverilog -g2012 -I $run -o [file join $run gain_case.vvp] \
                    [file join $root model cismix_model.sv] [file join $root model gain_case.sv]} message]} {
        return -code error "iverilog failed: $message"
    }
}

# the transistor gain case on the same leaves, at one available RF power
proc model::transistor_gain {dbm} {
    write operating.spice ".csparam rf_emf=[fit::amplitude $dbm]\n"
    spice gain
    return [dict get [mixer::conversion [raw gain.raw]] gain_db]
}

proc model::main {} {
    global root
    prepare
    set parameters [fit]
    compile $parameters

    # gain and compression of the model
    set model_db [model_gain [fit::amplitude -30.0]]
    set powers {-30.0}
    set gains [list $model_db]
    for {set power -20.0} {$power <= 10.0} {set power [expr {$power + 1.0}]} {
        lappend powers $power
        lappend gains [model_gain [fit::amplitude $power]]
        if {[lindex $gains end] < $model_db - 1.0} {
            break
        }
    }
    set ip1db [fit::compression $powers $gains]

    set transistor [transistor_gain -30.0]
    mixer::print [dict create \
        gain_db [format %.3f $model_db] \
        transistor_gain_db [format %.3f $transistor] \
        gain_error_db [format %.3f [expr {abs($model_db - $transistor)}]] \
        ip1db_dbm [format %.2f $ip1db]]
    print_parameters $parameters

    # the logic bench runs on the committed slow-corner copy of the fit
    if {[mixer::environment SIGNOFF_CORNER] eq "slow"} {
        set channel [open [file join $root model parameters slow.svh]]
        set written [read $channel]
        close $channel
        puts "logic_parameters_error_pct = [format %.3f [fit::written_error $written $parameters]]"
    }
}

proc model::print_parameters {parameters} {
    mixer::print [dict create \
        gm_ms [format %.4f [expr {1e3 * [dict get $parameters GM]}]] \
        g3 [format %.4g [dict get $parameters G3]] \
        eta [format %.4f [dict get $parameters ETA]] \
        rl_kohm [format %.4f [expr {1e-3 * [dict get $parameters RL]}]] \
        tau_ns [format %.3f [expr {1e9 * [dict get $parameters TAU]}]] \
        fold_ua [format %.2f [expr {1e6 * [dict get $parameters FOLD]}]] \
        swing_v [format %.4f [dict get $parameters SWING]] \
        lsb_mv [format %.4f [expr {1e3 * [dict get $parameters LSB]}]] \
        half_step_mv [format %.4f [expr {1e3 * [dict get $parameters HALF_STEP]}]] \
        offset_mv [format %.4f [expr {1e3 * [dict get $parameters OFFSET]}]] \
        cmp_offset_mv [format %.4f [expr {1e3 * [dict get $parameters CMP_OFFSET]}]]]
}

if {[info script] eq $::argv0} {
    mixer::run model::main
}
