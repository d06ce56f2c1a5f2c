namespace eval polder::family {}

# device sizes by drive: pair, tail and sink fingers share one finger width each
proc polder::family::cmlbuf_sizes {drive} {
    switch -- $drive {
        1 {
            return {
                pair {w 5.0 l 0.13 nf 8}
                tail {w 7.0 l 1.0 nf 16}
                sink {w 7.0 l 1.0 nf 1}
                load {w 1.0 l 14.3}
                shift {w 0.5 l 12.5}
            }
        }
    }
    error "polder: cmlbuf has no drive $drive"
}

proc polder::family::cmlbuf {drive guard} {
    set size [cmlbuf_sizes $drive]
    set height [polder::spec::height]
    set rail [polder::spec::get rail width_um]
    set vbn [polder::spec::get vbn center_um]
    set gap [polder::spec::get hardening nplus_space_um]

    # row heights: flipped VBN devices have their gate bar on the VBN track
    set flip_y [expr {$vbn - 0.07}]
    set pair_y [expr {$flip_y + 0.37 - 0.18}]
    set ring_x0 0.42
    set ring_y0 0.42

    # nmos row, left to right
    set x [expr {$ring_x0 + 0.15 + 0.6 + 0.8}]
    set sink_n [polder::device sg13_lv_nmos {*}[polder::options [dict get $size sink]] -at [list $x $flip_y] -flip 1]
    set x [expr {[lindex [dict get $sink_n box] 2] + $gap}]
    set pair_a [polder::device sg13_lv_nmos {*}[polder::options [dict get $size pair]] -at [list $x $pair_y]]
    set x [expr {[lindex [dict get $pair_a box] 2] + $gap}]
    set tail [polder::device sg13_lv_nmos {*}[polder::options [dict get $size tail]] -at [list $x $flip_y] -flip 1]
    set x [expr {[lindex [dict get $tail box] 2] + $gap}]
    set pair_b [polder::device sg13_lv_nmos {*}[polder::options [dict get $size pair]] -at [list $x $pair_y]]
    set x [expr {[lindex [dict get $pair_b box] 2] + $gap}]
    set sink_p [polder::device sg13_lv_nmos {*}[polder::options [dict get $size sink]] -at [list $x $flip_y] -flip 1]
    set row_x1 [lindex [dict get $sink_p box] 2]

    # ring and width
    set ring_x1 [expr {$row_x1 + 0.8 + 0.6 + 0.15}]
    set width [polder::sites [expr {$ring_x1 + 0.42}]]
    set ring_x1 [expr {$width - 0.42}]
    set pair_top [lindex [dict get $pair_a gate] 3]
    set tail_top [lindex [dict get $tail box] 3]
    set jog_y [expr {max($pair_top + 0.18, $tail_top + 0.1) + 0.155}]
    set ring_y1 [expr {$jog_y + 0.125 + 0.18 + 0.08 + 0.05}]
    polder::guard ptap $guard $ring_x0 $ring_y0 $ring_x1 $ring_y1
    polder::rails $width

    # gates on VBN
    foreach device [list $sink_n $tail $sink_p] {
        lassign [dict get $device gate] gx0 gy0 gx1 gy1
        polder::via1 [expr {($gx0 + $gx1) / 2.0}] $vbn
    }

    # tail: pair sources and tail drain share the lower strap level
    lassign [dict get $pair_a source] sx0 sy0
    lassign [dict get $pair_b source] - - sx1 sy1
    lassign [dict get $tail drain] - ty0 - ty1
    polder::rect metal2 $sx0 $sy0 $sx1 [expr {min($sy1, $ty1)}]
    polder::mark tail metal2 [expr {([lindex [dict get $tail drain] 0] + [lindex [dict get $tail drain] 2]) / 2.0}] [expr {($sy0 + min($sy1, $ty1)) / 2.0}]

    # tail source to the ring's bottom edge, in the gaps beside the tail
    lassign [dict get $tail source] tx0 ty0 tx1 ty1
    set ymid [expr {($ty0 + $ty1) / 2.0}]
    foreach {side gx} [list left [expr {[lindex [dict get $tail box] 0] - $gap / 2.0}] right [expr {[lindex [dict get $tail box] 2] + $gap / 2.0}]] {
        polder::wire metal2 0.3 [list $gx $ymid [expr {$side eq "left" ? $tx0 : $tx1}] $ymid]
        polder::via1 $gx $ymid
        polder::wire metal1 0.25 [list $gx $ymid $gx $ring_y0]
    }

    # sink sources: the first column's Metal1 straight up to the ring's top edge
    foreach device [list $sink_n $sink_p] {
        lassign [dict get $device source] qx0 qy0 qx1 qy1
        set qx [expr {$qx0 + 0.1}]
        polder::wire metal1 0.16 [list $qx $qy0 $qx $ring_y1]
    }

    # resistors above the ring
    set load_l [dict get $size load l]
    set load_top [expr {$height - $rail - 0.4}]
    set load_y0 [expr {$load_top - $load_l - 0.86}]
    set res_y0 $load_y0
    if {$res_y0 < $ring_y1 + 0.65} {
        error "polder: cmlbuf_x$drive loads are too long for the cell height"
    }
    set outer_n [expr {$ring_x0 + 0.15 + 0.6}]
    set outer_p [expr {$ring_x1 - 0.15 - 0.6}]
    set drain_n [polder::centre [dict get $pair_a drain]]
    set drain_p [polder::centre [dict get $pair_b drain]]
    set shift_n [polder::device rppd {*}[polder::options [dict get $size shift]] -at [list [expr {$outer_n + 0.6}] $res_y0]]
    set shift_p [polder::device rppd {*}[polder::options [dict get $size shift]] -at [list [expr {$outer_p - 0.6 - [dict get $size shift w]}] $res_y0]]
    set load_n [polder::device rppd {*}[polder::options [dict get $size load]] -at [list [expr {$drain_n - [dict get $size load w] / 2.0}] $load_y0]]
    set load_p [polder::device rppd {*}[polder::options [dict get $size load]] -at [list [expr {$drain_p - [dict get $size load w] / 2.0}] $load_y0]]

    # loads to VDD; their upper Metal2 pads need the minimum area
    foreach device [list $load_n $load_p] {
        lassign [dict get $device t1] rx ry
        polder::wire metal1 0.3 [list $rx $ry $rx [expr {$height - $rail / 2.0}]]
        polder::rect metal2 [expr {$rx - 0.18}] [expr {$ry - 0.3}] [expr {$rx + 0.18}] [expr {$ry + 0.185}]
    }

    # drains up to the loads, shifters in at their lower ends
    foreach {pair load shift name} [list $pair_a $load_n $shift_n dy_n $pair_b $load_p $shift_p dy] {
        lassign [dict get $pair drain] dx0 dy0 dx1 dy1
        lassign [dict get $load t2] lx ly
        polder::wire metal2 0.3 [list $lx [expr {($dy0 + $dy1) / 2.0}] $lx $ly]
        lassign [dict get $shift t2] hx hy
        polder::wire metal2 0.3 [list $hx $hy $lx $hy]
        polder::mark $name metal2 $lx [expr {$hy}]
    }

    # outputs: shifter top, down the outer gap to the sink drain
    set pins_x [expr {([lindex [dict get $tail box] 0] + [lindex [dict get $tail box] 2]) / 2.0}]
    set pin_n [expr {int(floor($pins_x / [polder::spec::get site_um]))}]
    set out_y [expr {$res_y0 + 2.0}]
    foreach {sink shift outer name track} [list $sink_n $shift_n $outer_n Y_N $pin_n $sink_p $shift_p $outer_p Y [expr {$pin_n + 1}]] {
        lassign [dict get $shift t1] hx hy
        lassign [dict get $sink drain] kx0 ky0 kx1 ky1
        set ky [expr {($ky0 + $ky1) / 2.0}]
        set kx [expr {$outer < $hx ? $kx0 : $kx1}]
        polder::wire metal2 0.3 [list $hx $hy $outer $hy $outer $ky $kx $ky]
        set px [polder::track $track]
        polder::via1 $outer $out_y
        set pin [polder::pin $name $track [expr {$out_y - 0.125}] output]
        polder::wire metal1 0.25 [list $outer $out_y $px $out_y]
        polder::via1 $px $out_y
    }

    # inputs: pins over the tail, jogs over the ring to the pair gate bars
    foreach {pair name track} [list $pair_a A [expr {$pin_n}] $pair_b A_N [expr {$pin_n + 1}]] {
        set px [polder::track $track]
        polder::pin $name $track [expr {$jog_y - 0.125}] input
        polder::via1 $px $jog_y
        lassign [dict get $pair gate] gx0 gy0 gx1 gy1
        set gx [expr {$px < $gx0 ? $gx0 + 0.2 : $gx1 - 0.2}]
        polder::wire metal1 0.25 [list $px $jog_y $gx $jog_y $gx $gy1]
    }
    return $width
}
