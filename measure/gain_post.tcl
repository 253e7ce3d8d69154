source [file join [file dirname [info script]] mixer.tcl]

mixer::run {
    set data [mixer::bench_raw gain.raw]
    mixer::print [mixer::conversion $data]
    puts "fold_headroom_v = [mixer::fold_headroom $data]"
}
