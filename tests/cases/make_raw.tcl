# synthetic ngspice ascii raw files with known answers for the measurement tests

namespace eval cases {
    variable pi [expr {acos(-1.0)}]
}

# names: vector names after time; sample: command that returns the values at time t
proc cases::write_raw {path names step stop sample} {
    set count [expr {int(round($stop / $step)) + 1}]
    set channel [open $path w]
    puts $channel "Title: synthetic case"
    puts $channel "Date: none"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [expr {[llength $names] + 1}]"
    puts $channel "No. Points: $count"
    puts $channel "Variables:"
    puts $channel "\t0\ttime\ttime"
    set k 1
    foreach name $names {
        puts $channel "\t$k\t$name\tvoltage"
        incr k
    }
    puts $channel "Values:"
    for {set point 0} {$point < $count} {incr point} {
        set t [expr {$point * $step}]
        puts $channel " $point\t[format %.12e $t]"
        foreach value [{*}$sample $t] {
            puts $channel "\t[format %.12e $value]"
        }
    }
    close $channel
}

# RF, LO and IF pins of a mixer with gain and phase (degrees) as given
proc cases::mixer_sample {rf_peak gain phase lo_shift leak t} {
    variable pi
    set rf [expr {$rf_peak * cos(2 * $pi * 2.452e9 * $t + 0.3) + $leak * cos(2 * $pi * 2.450e9 * $t + 0.7)}]
    set lo [expr {0.63 * cos(2 * $pi * 2.450e9 * $t - 1.1 + $lo_shift * $pi / 180.0)}]
    set if [expr {$gain * $rf_peak * cos(2 * $pi * 2.0e6 * $t + 0.3 + 1.1 + $phase * $pi / 180.0)}]
    return [list [expr {$rf / 2}] [expr {-$rf / 2}] [expr {$lo / 2}] [expr {-$lo / 2}] \
        [expr {0.9 + $if / 2}] [expr {0.9 - $if / 2}]]
}

# leak: LO amplitude across RFP - RFN
proc cases::mixer {path rf_peak gain phase {lo_shift 0.0} {leak 0.0}} {
    write_raw $path {v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn)} 10e-12 1e-6 \
        [list cases::mixer_sample $rf_peak $gain $phase $lo_shift $leak]
}

# device margins: vds falls linearly to its least value at 750 ns
proc cases::margin_sample {least_m1 least_m2 t} {
    set dip [expr {abs($t - 750e-9) / 250e-9}]
    return [list [expr {$least_m1 + 0.1 + 0.2 * $dip}] 0.1 [expr {$least_m2 + 0.1 + 0.2 * $dip}] 0.1]
}

proc cases::margins {path least_m1 least_m2} {
    write_raw $path {v(@m1[vds]) v(@m1[vdsat]) v(@m2[vds]) v(@m2[vdsat])} 1e-9 1e-6 \
        [list cases::margin_sample $least_m1 $least_m2]
}

# a search that ends at the given time and code, with 10 MHz CLK 60 % high
proc cases::calibration_sample {before after done_time code t} {
    set supply 1.8
    set phase [expr {fmod($t, 100e-9)}]
    set clk [expr {($t >= 100e-9 && $phase < 60e-9) ? $supply : 0.0}]
    set reset [expr {$t >= 255e-9 ? $supply : 0.0}]
    set done [expr {$t >= $done_time ? $supply : 0.0}]
    set offset [expr {$t < 1.8e-6 ? $before : $after}]
    set values [list [expr {0.9 + $offset / 2}] [expr {0.9 - $offset / 2}] $supply $clk $reset $done]
    foreach bit {5 4 3 2 1 0} {
        lappend values [expr {(($code >> $bit) & 1) ? $supply : 0.0}]
    }

    # the comparator runs from 460 ns to DONE and always decides right
    lappend values [expr {$t >= 305e-9 && $offset > 0 ? $supply : 0.0}]
    lappend values [expr {$t >= 460e-9 && $t < $done_time ? $supply : 0.0}]

    # the common-mode loop in regulation
    lappend values 1.0 0.9 [expr {$supply - 0.1}] [expr {$supply - 0.1}]
    return $values
}

proc cases::calibration {path before after done_time code} {
    write_raw $path {v(ifp) v(ifn) v(vdd) v(clk) v(rst_n) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
        v(xdut.dec) v(xdut.cmp_en) v(xdut.vcmfb) v(xdut.vcmref) v(xdut.xcore.scp) v(xdut.xcore.scn)} 1e-9 2.0e-6 \
        [list cases::calibration_sample $before $after $done_time $code]
}

# a dip of 5 ns each side to least at time, from level
proc cases::dip {level least time t} {
    set depth [expr {max(0.0, 1.0 - abs($t - $time) / 5e-9)}]
    return [expr {$level - ($level - $least) * $depth}]
}

# the common-mode loop through a calibration run with RST_N rising at 255 ns
# and DONE at done_time. The IF common mode sits 100 mV below VCMREF up to
# 200 ns, before_mv off it up to the release, after_mv off it from DONE on
# with a ramp between, and carries 30 mV of LO ripple. VCMFB and the drops
# across the CMFB parts' resistors dip to the least values of their {least
# time} pairs, and all three touch zero at 3 ns, inside the settling time.
proc cases::loop_sample {before_mv after_mv done_time feedback_dips positive_dip negative_dip t} {
    variable pi
    set supply 1.8
    set reference 0.81
    if {$t < 200e-9} {
        set error -100.0
    } elseif {$t < 255e-9} {
        set error $before_mv
    } elseif {$t < $done_time} {
        set error [expr {$before_mv + ($after_mv - $before_mv) * ($t - 255e-9) / ($done_time - 255e-9)}]
    } else {
        set error $after_mv
    }
    set common [expr {$reference + 1e-3 * $error + 0.03 * sin(2 * $pi * 2.45e9 * $t)}]
    set differential [expr {0.01 * sin(2 * $pi * 2.0e6 * $t)}]

    set feedback [dip 1.0 0.0 3e-9 $t]
    foreach pair $feedback_dips {
        set feedback [expr {min($feedback, [dip 1.0 {*}$pair $t])}]
    }
    set positive [expr {min([dip 0.2 0.0 3e-9 $t], [dip 0.2 {*}$positive_dip $t])}]
    set negative [expr {min([dip 0.2 0.0 3e-9 $t], [dip 0.2 {*}$negative_dip $t])}]

    return [list [expr {$common + $differential / 2}] [expr {$common - $differential / 2}] $supply \
        [expr {$t >= 255e-9 ? $supply : 0.0}] [expr {$t >= $done_time ? $supply : 0.0}] \
        $feedback $reference [expr {$supply - $positive}] [expr {$supply - $negative}]]
}

proc cases::loop {path before_mv after_mv done_time feedback_dips positive_dip negative_dip {names ""}} {
    if {$names eq ""} {
        set names {v(ifp) v(ifn) v(vdd) v(rst_n) v(done) v(xdut.vcmfb) v(xdut.vcmref) v(xdut.xcore.scp) v(xdut.xcore.scn)}
    }
    write_raw $path $names 20e-12 520e-9 \
        [list cases::loop_sample $before_mv $after_mv $done_time $feedback_dips $positive_dip $negative_dip]
}

# an LO-start step: the IF common mode starts start_mv off VCMREF, comes in
# linearly from 100 ns to reach zero at zero_time, and has a bump of bump_mv
# from 450 to 460 ns, under 50 mV of LO ripple
proc cases::lo_start_sample {start_mv zero_time bump_mv bound_mv t} {
    variable pi
    set supply 1.8
    set reference 0.81
    if {$t < 100e-9} {
        set error $start_mv
    } elseif {$t < $zero_time} {
        set error [expr {$start_mv * ($zero_time - $t) / ($zero_time - 100e-9)}]
    } else {
        set error 0.0
    }
    if {$t >= 450e-9 && $t < 460e-9} {
        set error [expr {$error + $bump_mv}]
    }
    set common [expr {$reference + 1e-3 * $error + 0.05 * sin(2 * $pi * 2.45e9 * $t)}]
    set feedback [expr {1.2 - 0.5 * min($t, 300e-9) / 300e-9}]
    return [list $common $common $supply $feedback $reference [expr {$supply - 0.15}] [expr {$supply - 0.12}] $bound_mv]
}

proc cases::lo_start {path start_mv zero_time bump_mv {bound_mv 20.0}} {
    write_raw $path {v(ifp) v(ifn) v(vdd) v(xdut.vcmfb) v(xdut.vcmref) v(xdut.xcore.scp) v(xdut.xcore.scn) settle_bound_mv} \
        20e-12 600e-9 [list cases::lo_start_sample $start_mv $zero_time $bump_mv $bound_mv]
}

# one comparator evaluation per entry {input_mv decision ?enabled?}, on the
# CLK rising edges from 200 ns; the input and CMP_EN change on falling edges,
# DEC follows 5 ns after its rising edge, and a decision of x leaves DEC at
# mid-rail
proc cases::decision_sample {evaluations t} {
    set supply 1.8
    set phase [expr {fmod($t, 100e-9)}]
    set clk [expr {($t >= 100e-9 && $phase < 60e-9) ? $supply : 0.0}]

    set last [expr {[llength $evaluations] - 1}]
    set cycle [expr {min(max(int(floor(($t + 40e-9) / 100e-9)) - 2, 0), $last)}]
    lassign [lindex $evaluations $cycle] input_mv - enabled
    if {$enabled eq ""} {
        set enabled 1
    }
    set finished [expr {$t >= ($last + 2) * 100e-9 + 60e-9}]
    set enable [expr {$enabled && !$finished && $t >= 160e-9 ? $supply : 0.0}]

    set shown [expr {int(floor(($t - 5e-9) / 100e-9)) - 2}]
    set level 0.0
    if {$shown >= 0} {
        set decision [lindex $evaluations [expr {min($shown, $last)}] 1]
        set level [expr {$decision eq "x" ? $supply / 2 : $decision * $supply}]
    }
    return [list [expr {0.9 + $input_mv / 2000.0}] [expr {0.9 - $input_mv / 2000.0}] $supply $clk $level $enable]
}

proc cases::decisions {path evaluations} {
    set stop [expr {([llength $evaluations] + 3) * 100e-9}]
    write_raw $path {v(ifp) v(ifn) v(vdd) v(clk) v(xdut.dec) v(xdut.cmp_en)} 0.5e-9 $stop \
        [list cases::decision_sample $evaluations]
}

# the sweep of benches/strongarm_decision.sp through a comparator that says
# positive above threshold_mv, moved by half of hysteresis_mv against its
# last answer. One evaluation on every CLK rising edge from 200 ns, the
# level and input changing 5 ns after each edge and DEC following 3 ns after
# it; sign -1 swaps DEC, and an evaluation listed in undecided leaves DEC at
# mid-rail.
proc cases::sweep_levels {} {
    set levels 1.5
    for {set k 0} {$k <= 12} {incr k} {
        lappend levels [expr {-1.5 + 0.25 * $k}]
    }
    for {set k 1} {$k <= 12} {incr k} {
        lappend levels [expr {1.5 - 0.25 * $k}]
    }
    return $levels
}

proc cases::sweep_sample {answers t} {
    set supply 1.8
    set phase [expr {fmod($t, 100e-9)}]
    set clk [expr {($t >= 100e-9 && $phase < 60e-9) ? $supply : 0.0}]
    set enable [expr {$t >= 175e-9 ? $supply : 0.0}]
    set levels [sweep_levels]
    set last [expr {[llength $levels] - 1}]
    set cycle [expr {min(max(int(floor(($t - 105e-9) / 100e-9)), 0), $last)}]
    set level [lindex $levels $cycle]
    set shown [expr {int(floor(($t - 203e-9) / 100e-9))}]
    set dec 0.0
    if {$shown >= 0} {
        set dec [expr {[lindex $answers [expr {min($shown, $last)}]] * $supply}]
    }
    return [list [expr {0.9 + $level / 2000.0}] [expr {0.9 - $level / 2000.0}] $clk $enable $dec \
        $supply $level]
}

proc cases::sweep {path threshold_mv {hysteresis_mv 0.0} {sign 1} {undecided {}}} {
    set answers {}
    set previous 0
    set index 0
    foreach level [sweep_levels] {
        set bound [expr {$threshold_mv + ($previous ? -0.5 : 0.5) * $hysteresis_mv}]
        set previous [expr {$level > $bound}]
        set answer [expr {$sign > 0 ? $previous : !$previous}]
        if {$index in $undecided} {
            set answer 0.5
        }
        lappend answers $answer
        incr index
    }
    write_raw $path {v(inp) v(inn) v(clk) v(en) v(dec) v(vdd) v(level)} 1e-9 2.78e-6 \
        [list cases::sweep_sample $answers]
}

# comparator kickback: one entry {cm_rise_mv cm_fall_mv diff_mv taken} per
# evaluation on the CLK rising edges from 200 ns, each kick a 3 ns pulse
# after its edge. The input settles as 8 mV + slope (mV/ns) times the time
# since the last falling edge, and the code counts up at the falling edge
# after each taken evaluation
proc cases::kick_sample {evaluations slope t} {
    set supply 1.8
    set phase [expr {fmod($t, 100e-9)}]
    set clk [expr {($t >= 100e-9 && $phase < 60e-9) ? $supply : 0.0}]

    set last [expr {[llength $evaluations] - 1}]
    set cycle [expr {int(floor($t / 100e-9)) - 2}]
    set common 0.9
    set differential [expr {8e-3 + 1e-3 * $slope * 1e9 * fmod($t + 40e-9, 100e-9)}]
    if {$cycle >= 0 && $cycle <= $last} {
        lassign [lindex $evaluations $cycle] rise_mv fall_mv diff_mv
        if {$phase < 3e-9} {
            set common [expr {$common + 1e-3 * $rise_mv}]
            set differential [expr {$differential + 1e-3 * $diff_mv}]
        } elseif {$phase >= 60e-9 && $phase < 63e-9} {
            set common [expr {$common + 1e-3 * $fall_mv}]
        }
    }

    set code 0
    set steps [expr {int(floor(($t - 60e-9) / 100e-9)) - 2}]
    for {set k 0} {$k <= min($steps, $last)} {incr k} {
        if {[lindex $evaluations $k 3]} {
            incr code
        }
    }
    set enable [expr {$t >= 160e-9 && $t < ($last + 2) * 100e-9 + 60e-9 ? $supply : 0.0}]
    set values [list [expr {$common + $differential / 2}] [expr {$common - $differential / 2}] $supply $clk]
    foreach bit {5 4 3 2 1 0} {
        lappend values [expr {(($code >> $bit) & 1) ? $supply : 0.0}]
    }
    lappend values 0.0 $enable
    return $values
}

proc cases::kick {path evaluations {slope 0.0} {stop ""}} {
    if {$stop eq ""} {
        set stop [expr {([llength $evaluations] + 3) * 100e-9}]
    }
    write_raw $path {v(ifp) v(ifn) v(vdd) v(clk) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done)
        v(xdut.cmp_en)} 0.1e-9 $stop [list cases::kick_sample $evaluations $slope]
}

# a transient whose second point holds letters in a number
proc cases::garbled {path} {
    set channel [open $path w]
    puts -nonewline $channel {Title: cut and damaged transient
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
	0	time	time
	1	v(ifp)	voltage
	2	v(ifn)	voltage
Values:
 0	0.000000e+00
	9.000000e-01
	9.000000e-01
 1	1.000000e-09
	9.01OOOOe-01
	8.990000e-01
}
    close $channel
}

# a transient that stops in the middle of its second point
proc cases::truncated {path} {
    set channel [open $path w]
    puts -nonewline $channel {Title: transient cut short
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
	0	time	time
	1	v(ifp)	voltage
	2	v(ifn)	voltage
Values:
 0	0.000000e+00
	9.000000e-01
	9.000000e-01
 1	1.000000e-09
	9.010000e-01
}
    close $channel
}
