# dc current of each branch in mA at the fast corner and 85 C, about a tenth
# above the figures of `signoff sim signoff/cmfb_ota.toml open_loop --corner fast`.
# TAIL, ND and OUT carry at most the whole VDD current, so their straps are
# sized for it.
array set current {
    iota 0.0115
    vdd_rail 0.0115
    vss_rail 0.023
}

source [file join [file dirname [info script]] draw.tcl]
begin_block cmfb_ota

set tail_y 8.0
set pair_y 24.2
set mirror_y 39.4
set gap 0.89

proc beside {nf l} {
    return [expr {($nf + 1) * [pitch $l] / 2.0 + $::gap}]
}

# tail M5 and diode M6 on one shared source, a dummy finger each side

set ring_x 6.9
set x [beside 2 2]
fingers tail xtail sky130_fd_pr__nfet_01v8 10 2 0 $tail_y {IOTA VSS TAIL} {IOTA IOTA}
dummy tail xtail_left sky130_fd_pr__nfet_01v8 10 2 -$x $tail_y 1 -$ring_x
dummy tail xtail_right sky130_fd_pr__nfet_01v8 10 2 $x $tail_y 1 $ring_x
strip_tracks tail [list IOTA [list [+ $tail_y 2.5] 0.28] VSS [list $tail_y 0.28] \
    TAIL [list [- $tail_y 2.5] 0.28]]
gate_tracks tail $tail_y IOTA {}
ring -$ring_x [- $tail_y 7.0] $ring_x [+ $tail_y 7.0] p

# input pair as ABBA, A being M1 on VCM and B M2 on VREF

set ring_x 9.2
set x [beside 4 2]
fingers pair xpair sky130_fd_pr__nfet_01v8_lvt 10 2 0 $pair_y {ND TAIL OUT TAIL ND} {VCM VREF VREF VCM}
dummy pair xpair_left sky130_fd_pr__nfet_01v8_lvt 10 2 -$x $pair_y 1 -$ring_x
dummy pair xpair_right sky130_fd_pr__nfet_01v8_lvt 10 2 $x $pair_y 1 $ring_x
strip_tracks pair [list ND [list [+ $pair_y 2.5] 0.28] TAIL [list $pair_y 0.28] \
    OUT [list [- $pair_y 2.5] 0.28]]
gate_tracks pair $pair_y VCM VREF
ring -$ring_x [- $pair_y 7.0] $ring_x [+ $pair_y 7.0] p

# mirror as ABBA, A being the diode M3 and B M4, a dummy finger each side

set ring_x 9.2
set x [beside 4 2]
fingers mirror xmirror sky130_fd_pr__pfet_01v8_lvt 4 2 0 $mirror_y {ND VDD OUT VDD ND} {ND ND ND ND}
dummy mirror xmirror_left sky130_fd_pr__pfet_01v8_lvt 4 2 -$x $mirror_y 1 -$ring_x
dummy mirror xmirror_right sky130_fd_pr__pfet_01v8_lvt 4 2 $x $mirror_y 1 $ring_x
strip_tracks mirror [list ND [list [+ $mirror_y 1.2] 0.28] VDD [list $mirror_y 0.28] \
    OUT [list [- $mirror_y 1.2] 0.28]]
gate_tracks mirror $mirror_y ND ND
ring -$ring_x [- $mirror_y 6.0] $ring_x [+ $mirror_y 6.0] n
rect nwell [- -$ring_x 0.265] [- $mirror_y 6.265] [+ $ring_x 0.265] [+ $mirror_y 6.265]

# tail, mirror and output risers

set y [tap_track tail,TAIL -1.2 vdd_rail]
vstrap vdd_rail 3 -1.2 [- $y 0.2] [+ [tap_track pair,TAIL -1.2 vdd_rail] 0.2] 0.4

set low [tap_track pair,ND 3.6 vdd_rail]
tap_track mirror,ND 3.6 vdd_rail
lassign [riser mirror ND 3.6] bottom top
vstrap vdd_rail 3 3.6 [- $low 0.2] [+ $top 0.2] 0.4

set out_y [+ $mirror_y 7.5]
set low [tap_track pair,OUT 1.2 vdd_rail]
tap_track mirror,OUT 1.2 vdd_rail
vstrap vdd_rail 3 1.2 [- $low 0.2] [+ $out_y 0.2] 0.4
foreach net {ND TAIL} {
    lassign $track(pair,$net) x1 x2 y
    tag $net metal2 [+ $x1 0.15] $y
}

# compensation MIM beside the output, nine units whose top plates are
# joined along the top edge and bottom plates along the bottom edge

set mim_x 49.0
set mim_y 37.0
set rows 3
device xc1 sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y 0 w 22 l 22 nx 3 ny $rows
set top [+ $mim_y [* $rows 11.8]]
set bottom [- $mim_y [* $rows 11.8]]
foreach offset {-25.79 -0.73 24.33} {
    set x [+ $mim_x $offset]
    rect metal4 [- $x 10.805] [- $top 1.2] [+ $x 10.805] [+ $top 0.3]
}
foreach offset {-13.39 11.67 36.73} {
    set x [+ $mim_x $offset]
    rect metal4 [- $x 0.26] [+ $bottom 1.0] [+ $x 0.26] [- $bottom 0.3]
}
rect metal4 [+ $mim_x -36.595] [+ $top 0.3] [+ $mim_x 35.135] [+ $top 1.3]
rect metal4 [+ $mim_x -36.99] -1.0 [+ $mim_x 36.99] [- $bottom 0.3]
stack 1.2 $out_y 3 4
hwire metal4 1.0 [+ $mim_x -36.0] $out_y 0.6
pin OUT metal4 [- $mim_x 0.5] [+ $top 0.3] [+ $mim_x 0.5] [+ $top 1.3]

# inputs and bias current out of the left edge

set edge -11.5
foreach net {VCM VREF} side {top bottom} {
    set y [tap_track pair,$net,$side -6.0]
    hwire metal3 $edge -5.8 $y 0.4
    pin $net metal3 $edge [- $y 0.2] [+ $edge 1.0] [+ $y 0.2]
}
set y [tap_track tail,IOTA -4.0 iota]
lassign [riser tail IOTA -4.0] gate
vstrap iota 3 -4.0 [- $y 0.2] [+ $gate 0.2] 0.4
hstrap iota 3 $edge -4.0 $y 0.4
pin IOTA metal3 $edge [- $y 0.2] [+ $edge 1.0] [+ $y 0.2]

# supply rails; the rings carry no current

set vss_y -0.5
hstrap vss_rail 2 $edge [+ $mim_x 36.99] $vss_y 1.0
pin VSS metal2 $edge [- $vss_y 0.5] [+ $edge 1.0] [+ $vss_y 0.5]
set y [tap_track tail,VSS 1.2 vss_rail]
vstrap vss_rail 3 1.2 [- $vss_y 0.25] [+ $y 0.2] 0.4
via_array vss_rail 2 1.2 $vss_y h
foreach x {-3.5 3.5} {
    stack $x 1.0 1 2
    vwire metal2 $x $vss_y 1.0 0.4
}
foreach x {-9.2 9.2} {
    stack $x 17.2 1 2
    vwire metal2 $x $vss_y 17.2 0.4
}
foreach x [list [+ $mim_x -20] [+ $mim_x 20]] {
    stack $x $vss_y 2 4
}

set vdd_y [+ $mirror_y 7.8]
hstrap vdd_rail 2 $edge 7.4 $vdd_y 1.0
pin VDD metal2 $edge [- $vdd_y 0.5] [+ $edge 1.0] [+ $vdd_y 0.5]
set y [tap_track mirror,VDD -1.2 vdd_rail]
vstrap vdd_rail 3 -1.2 [- $y 0.2] [+ $vdd_y 0.25] 0.4
via_array vdd_rail 2 -1.2 $vdd_y h
foreach x {-4.5 4.5} {
    stack $x [+ $mirror_y 6.0] 1 2
    vwire metal2 $x [+ $mirror_y 6.0] $vdd_y 0.4
}

write_block cmfb_ota
quit -noprompt
