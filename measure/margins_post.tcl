source [file join [file dirname [info script]] mixer.tcl]

mixer::run {
    set data [mixer::bench_raw gain.raw]
    mixer::print [mixer::conversion $data]

    set margins [mixer::margins $data {
        m1 m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8
        m2 m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8
        m7 m.xdut.xcore.xfold.xm7.msky130_fd_pr__pfet_01v8
        m9 m.xdut.xcore.xfold.xm9.msky130_fd_pr__pfet_01v8_lvt
    }]
    dict for {name value} $margins {
        puts "${name}_margin_v = $value"
    }
    puts "pair_margin_v = [lindex [signal::least [dict filter $margins key m1 m2]] 1]"
    puts "fold_margin_v = [lindex [signal::least [dict filter $margins key m7 m9]] 1]"
}
