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
proc cases::mixer_sample {rf_peak gain phase lo_shift t} {
    variable pi
    set rf [expr {$rf_peak * cos(2 * $pi * 2.452e9 * $t + 0.3)}]
    set lo [expr {0.63 * cos(2 * $pi * 2.450e9 * $t - 1.1 + $lo_shift * $pi / 180.0)}]
    set if [expr {$gain * $rf_peak * cos(2 * $pi * 2.0e6 * $t + 0.3 + 1.1 + $phase * $pi / 180.0)}]
    return [list [expr {$rf / 2}] [expr {-$rf / 2}] [expr {$lo / 2}] [expr {-$lo / 2}] \
        [expr {0.9 + $if / 2}] [expr {0.9 - $if / 2}]]
}

proc cases::mixer {path rf_peak gain phase {lo_shift 0.0}} {
    write_raw $path {v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn)} 10e-12 1e-6 \
        [list cases::mixer_sample $rf_peak $gain $phase $lo_shift]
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
    set offset [expr {$t < 1.5e-6 ? $before : $after}]
    set values [list [expr {0.9 + $offset / 2}] [expr {0.9 - $offset / 2}] $supply $clk $reset $done]
    foreach bit {5 4 3 2 1 0} {
        lappend values [expr {(($code >> $bit) & 1) ? $supply : 0.0}]
    }
    return $values
}

proc cases::calibration {path before after done_time code} {
    write_raw $path {v(ifp) v(ifn) v(vdd) v(clk) v(rst_n) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)} \
        1e-9 1.7e-6 [list cases::calibration_sample $before $after $done_time $code]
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
