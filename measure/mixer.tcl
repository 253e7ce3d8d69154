# figures of the cismix benches, from the vectors of a raw file

source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] signal.tcl]

namespace eval mixer {
    variable rf_hz 2.452e9
    variable lo_hz 2.450e9
    variable if_hz 2.0e6
    variable window {500e-9 1000e-9}
}

proc mixer::differential {data positive negative} {
    return [signal::difference [raw::vector $data $positive] [raw::vector $data $negative]]
}

# gain from the RF pins to the IF pins, and its phase against RF and LO
proc mixer::conversion {data} {
    variable rf_hz
    variable lo_hz
    variable if_hz
    variable window
    lassign $window t0 t1
    set time [raw::vector $data time]

    lassign [signal::tone $time [differential $data v(rfp) v(rfn)] $rf_hz $t0 $t1] rf_amplitude rf_phase
    lassign [signal::tone $time [differential $data v(lop) v(lon)] $lo_hz $t0 $t1] lo_amplitude lo_phase
    lassign [signal::tone $time [differential $data v(ifp) v(ifn)] $if_hz $t0 $t1] if_amplitude if_phase
    if {$rf_amplitude <= 0.0 || $lo_amplitude <= 0.0 || $if_amplitude <= 0.0} {
        return -code error "no RF, LO or IF tone in the window"
    }

    # the IF carries phi_rf - phi_lo plus the mixer's own phase
    set phase [expr {($if_phase - $rf_phase + $lo_phase) * 180.0 / $signal::pi}]
    return [dict create \
        gain_db [expr {20.0 * log10($if_amplitude / $rf_amplitude)}] \
        gain_phase_deg [signal::wrap_degrees $phase] \
        rf_mv [expr {1000.0 * $rf_amplitude}] \
        lo_mv [expr {1000.0 * $lo_amplitude}] \
        lo_at_rf_dbm [lo_at_rf $data $t0 $t1]]
}

# LO leaking out of the RF port, as power into the 100 ohm source (dBm)
proc mixer::lo_at_rf {data t0 t1} {
    variable lo_hz
    set time [raw::vector $data time]
    set leak [lindex [signal::tone $time [differential $data v(rfp) v(rfn)] $lo_hz $t0 $t1] 0]
    return [expr {10.0 * log10(max($leak, 1e-12) ** 2 / 200.0 / 1e-3)}]
}

# least of VDD - v(FP) and VDD - v(FN) over the window, the room left to the
# trim DAC's units above the fold nodes
proc mixer::fold_headroom {data} {
    variable window
    lassign $window t0 t1
    set time [raw::vector $data time]
    set supply [raw::vector $data v(vdd)]
    set least {}
    foreach node {v(xdut.fp) v(xdut.fn)} {
        set room [signal::difference $supply [raw::vector $data $node]]
        lappend least [signal::minimum $time $room $t0 $t1]
    }
    return [tcl::mathfunc::min {*}$least]
}

# least vds - vdsat of each device over the window; BSIM4 reports both
# in the device's own polarity, so PMOS figures need no sign change, and
# ngspice names a saved device quantity v(@device[name])
proc mixer::margins {data devices} {
    variable window
    lassign $window t0 t1
    set time [raw::vector $data time]
    set result [dict create]
    dict for {name path} $devices {
        set margin [signal::difference [raw::vector $data "v(@$path\[vds\])"] [raw::vector $data "v(@$path\[vdsat\])"]]
        dict set result $name [signal::minimum $time $margin $t0 $t1]
    }
    return $result
}

# times at which RST_N and DONE first rise through half the supply
proc mixer::search_edges {data time half} {
    set release [lindex [signal::rising $time [raw::vector $data v(rst_n)] $half] 0]
    if {$release eq ""} {
        return -code error "RST_N never rises"
    }
    set done [lindex [signal::rising $time [raw::vector $data v(done)] $half] 0]
    if {$done eq ""} {
        return -code error "DONE never rises, the search did not finish"
    }
    return [list $release $done]
}

# offset before and after trim, search length and final code
proc mixer::calibration {data} {
    set time [raw::vector $data time]
    set supply [lindex [raw::vector $data v(vdd)] end]
    set half [expr {$supply / 2.0}]
    set offset [differential $data v(ifp) v(ifn)]

    lassign [search_edges $data $time $half] release done
    set cycles 0
    foreach edge [signal::rising $time [raw::vector $data v(clk)] $half] {
        if {$edge > $release && $edge < $done} {
            incr cycles
        }
    }

    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [lindex [raw::vector $data v(trim$bit)] end]
        set code [expr {2 * $code + ($level > $half)}]
    }

    return [dict create \
        offset_before_mv [expr {1000.0 * [signal::mean $time $offset 150e-9 250e-9]}] \
        offset_after_mv [expr {1000.0 * abs([signal::mean $time $offset 1.90e-6 2.00e-6])}] \
        cycles $cycles \
        code $code \
        done_ns [expr {1e9 * $done}]]
}

proc mixer::common_mode {data} {
    set result {}
    foreach positive [raw::vector $data v(ifp)] negative [raw::vector $data v(ifn)] {
        lappend result [expr {($positive + $negative) / 2.0}]
    }
    return $result
}

# IF common mode less VCMREF, in V
proc mixer::common_mode_error {data} {
    return [signal::difference [common_mode $data] [raw::vector $data v(xdut.vcmref)]]
}

# a window of count whole LO periods that ends at stop
proc mixer::lo_periods {stop count} {
    variable lo_hz
    return [list [expr {$stop - $count / $lo_hz}] $stop]
}

# the common-mode loop through a calibration run. The error is signed and
# averaged over ten LO periods up to the rise of RST_N, and over the last
# 100 ns, which must open at least 100 ns after DONE. VCMFB above VSS and the
# drop across the CMFB parts' degeneration resistors, which falls to zero at
# their cut-off, are the least values from settle to the end of the run.
proc mixer::common_mode_loop {data {settle 10e-9}} {
    set time [raw::vector $data time]
    set supply [raw::vector $data v(vdd)]
    set half [expr {[lindex $supply end] / 2.0}]
    set error [common_mode_error $data]
    set feedback [raw::vector $data v(xdut.vcmfb)]
    set drop_positive [signal::difference $supply [raw::vector $data v(xdut.xcore.scp)]]
    set drop_negative [signal::difference $supply [raw::vector $data v(xdut.xcore.scn)]]
    set stop [lindex $time end]

    lassign [search_edges $data $time $half] release done
    set after [lo_periods $stop 245]
    if {[lindex $after 0] < $done + 100e-9} {
        return -code error "the run ends [format %.1f [expr {1e9 * ($stop - $done)}]] ns after DONE, less than the 200 ns that the window after DONE needs"
    }

    set drop [expr {min([signal::minimum $time $drop_positive $settle $stop], [signal::minimum $time $drop_negative $settle $stop])}]
    return [dict create \
        cm_error_release_mv [expr {1000.0 * [signal::mean $time $error {*}[lo_periods $release 10]]}] \
        cm_error_done_mv [expr {1000.0 * [signal::mean $time $error {*}$after]}] \
        vcmfb_low_margin_v [signal::minimum $time $feedback $settle $stop] \
        cmfb_cutoff_margin_mv [expr {1000.0 * $drop}]]
}

# time after which the IF common mode, averaged over each LO period from the
# start of the run, stays within bound (V) of VCMREF. A run that is not
# within the bound for its last 100 ns fails.
proc mixer::settle_time {data bound} {
    variable lo_hz
    set time [raw::vector $data time]
    set period [expr {1.0 / $lo_hz}]
    set means [signal::period_means $time [common_mode_error $data] [lindex $time 0] $period]

    set last -1
    set index 0
    foreach mean $means {
        if {abs($mean) > $bound} {
            set last $index
        }
        incr index
    }
    set settled [expr {[lindex $time 0] + ($last + 1) * $period}]
    if {$settled > [lindex $time end] - 100e-9} {
        return -code error "the IF common mode is not within [format %.1f [expr {1000.0 * $bound}]] mV of VCMREF over the last 100 ns of the run"
    }
    return $settled
}

# gated comparator evaluations as {rise fall}: each rising CLK edge with the
# enable high, and the falling edge after it
proc mixer::gated_edges {time clock enabled half} {
    set inverted {}
    foreach value $clock {
        lappend inverted [expr {-$value}]
    }
    set falls [signal::rising $time $inverted [expr {-$half}]]

    set result {}
    foreach edge [signal::rising $time $clock $half] {
        if {[signal::at $time $enabled $edge] < $half} {
            continue
        }
        set fall ""
        foreach candidate $falls {
            if {$candidate > $edge} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            return -code error "no falling CLK edge after the evaluation at [format %.1f [expr {1e9 * $edge}]] ns"
        }
        lappend result [list $edge $fall]
    }
    if {[llength $result] == 0} {
        return -code error "the comparator never evaluated, CMP_EN is low at every CLK edge"
    }
    return $result
}

# DEC just before the falling CLK edge at fall, 1 for high and 0 for low
proc mixer::decision {time decision fall supply} {
    set level [signal::at $time $decision [expr {$fall - 1e-9}]]
    if {$level > 0.8 * $supply} {
        return 1
    } elseif {$level < 0.2 * $supply} {
        return 0
    }
    return -code error "DEC undecided at [format %.3f $level] V before the CLK edge at [format %.1f [expr {1e9 * $fall}]] ns"
}

# largest settled input (IFP - IFN) that the comparator decided wrongly, in mV.
# DEC high means IFP above IFN. The input is averaged over the few ns before
# each gated CLK rising edge, which spans about ten LO periods, and DEC is
# read just before the following falling edge, where the search takes it.
proc mixer::decision_error {data {dec v(xdut.dec)} {enable v(xdut.cmp_en)}} {
    set time [raw::vector $data time]
    set clock [raw::vector $data v(clk)]
    set decision [raw::vector $data $dec]
    set enabled [raw::vector $data $enable]
    set supply [lindex [raw::vector $data v(vdd)] end]
    set half [expr {$supply / 2.0}]
    set input [differential $data v(ifp) v(ifn)]

    set worst 0.0
    foreach evaluation [gated_edges $time $clock $enabled $half] {
        lassign $evaluation edge fall
        set positive [decision $time $decision $fall $supply]
        set settled [signal::mean $time $input [expr {$edge - 5e-9}] [expr {$edge - 1e-9}]]
        if {($positive && $settled < 0.0) || (!$positive && $settled > 0.0)} {
            set worst [expr {max($worst, 1000.0 * abs($settled))}]
        }
    }
    return $worst
}

# gated comparator evaluations as {rise fall taken}; a decision is taken when
# the trim code or DONE changes at the falling edge after it, and the search
# drops the decisions of its settling cycles
proc mixer::evaluations {data {enable v(xdut.cmp_en)}} {
    set time [raw::vector $data time]
    set clock [raw::vector $data v(clk)]
    set enabled [raw::vector $data $enable]
    set supply [lindex [raw::vector $data v(vdd)] end]
    set half [expr {$supply / 2.0}]
    set outputs {}
    foreach name {v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done)} {
        lappend outputs [raw::vector $data $name]
    }

    set result {}
    foreach evaluation [gated_edges $time $clock $enabled $half] {
        lassign $evaluation edge fall
        set taken 0
        foreach output $outputs {
            set before [expr {[signal::at $time $output [expr {$fall - 2e-9}]] > $half}]
            set after [expr {[signal::at $time $output [expr {min($fall + 5e-9, [lindex $time end])}]] > $half}]
            if {$before != $after} {
                set taken 1
            }
        }
        lappend result [list $edge $fall $taken]
    }
    return $result
}

# kick peaks within 10 ns of each gated CLK edge (mV), and the least common
# mode while the latch resolves (V). The differential peak is read at taken
# decisions only, against the slope before the edge, because the DAC output
# is still settling there.
proc mixer::kick {data} {
    set time [raw::vector $data time]
    set positive [raw::vector $data v(ifp)]
    set negative [raw::vector $data v(ifn)]
    set common [common_mode $data]
    set input [signal::difference $positive $negative]
    set stop [lindex $time end]

    set common_peak 0.0
    set differential_peak 0.0
    set decision_cm ""
    foreach evaluation [evaluations $data] {
        lassign $evaluation rise fall taken
        foreach edge [list $rise $fall] {
            if {$edge + 10e-9 > $stop} {
                return -code error "the run stops within 10 ns of the CLK edge at [format %.1f [expr {1e9 * $edge}]] ns"
            }
            set reference [signal::mean $time $common [expr {$edge - 5e-9}] [expr {$edge - 1e-9}]]
            foreach t $time v $common {
                if {$t >= $edge && $t <= $edge + 10e-9} {
                    set common_peak [expr {max($common_peak, abs($v - $reference))}]
                }
            }
        }

        set lowest [signal::minimum $time $common $rise [expr {$rise + 5e-9}]]
        if {$decision_cm eq "" || $lowest < $decision_cm} {
            set decision_cm $lowest
        }

        if {!$taken} {
            continue
        }
        set late [signal::mean $time $input [expr {$rise - 5e-9}] [expr {$rise - 1e-9}]]
        set early [signal::mean $time $input [expr {$rise - 10e-9}] [expr {$rise - 6e-9}]]
        set slope [expr {($late - $early) / 5e-9}]
        foreach t $time v $input {
            if {$t >= $rise && $t <= $rise + 10e-9} {
                set expected [expr {$late + $slope * ($t - $rise + 3e-9)}]
                set differential_peak [expr {max($differential_peak, abs($v - $expected))}]
            }
        }
    }
    return [dict create \
        kick_cm_mv [expr {1000.0 * $common_peak}] \
        kick_diff_mv [expr {1000.0 * $differential_peak}] \
        decision_cm_v $decision_cm]
}

proc mixer::print {figures} {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# the raw file that a bench wrote in its signoff run folder
proc mixer::bench_raw {name} {
    return [raw::read [file join [environment SIGNOFF_DIR] $name]]
}

# includes of a command bench that simulates the schematic core: the
# sign-off's header and netlist, then the core's leaves, which no listed cell
# brings in
proc mixer::core_blocks {root} {
    set blocks ".include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n"
    foreach leaf {rf_gm lo_quad fold_out} {
        set path [file join $root build netlist $leaf.spice]
        if {![file exists $path]} {
            return -code error "$path is missing, run make build"
        }
        append blocks ".include $path\n"
    }
    return $blocks
}

# runs one deck in its folder and returns its log
proc mixer::ngspice {run deck} {
    set log [file join $run [file rootname $deck].log]
    set previous [pwd]
    cd $run
    set failed [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    cd $previous
    if {$failed} {
        return -code error "ngspice $deck failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*[Ee]rror:|.*Timestep too small).*$} $text line]} {
        return -code error "ngspice $deck: $line"
    }
    return $text
}

# a variable that signoff sets for its benches
proc mixer::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        return -code error "$name is not set"
    }
    return $env($name)
}

# runs body and exits non-zero with its message when it fails
proc mixer::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
