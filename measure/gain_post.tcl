source [file join [file dirname [info script]] mixer.tcl]

mixer::run {
    set data [mixer::bench_raw gain.raw]
    mixer::print [mixer::conversion $data]

    # trim_dac stays a schematic, so its device can be probed in every view
    set margins [mixer::margins $data {dac m.xdut.xdac.xm_unit0.msky130_fd_pr__pfet_01v8_lvt}]
    puts "dac_margin_v = [dict get $margins dac]"
}
