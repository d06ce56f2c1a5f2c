namespace eval polder::family {}

# device sizes by drive: pair, tail and sink fingers share one finger width each
proc polder::family::cmlbuf_sizes {drive} {
    switch -- $drive {
        1 {
            return {
                pair {w 5.0 l 0.13 nf 6}
                tail {w 8.0 l 1.0 nf 14}
                sink {w 5.6 l 1.0 nf 2}
                load {w 1.0 l 14.3}
                shift {w 0.5 l 7.81}
                bypass {ff 420}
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

    # The cell grows by whole sites on both sides until each bypass comb fits between its outer
    # column (output wire and shifter) and the Metal3 halo of the pin column over the tail.
    set site [polder::spec::get site_um]
    set halo [polder::spec::get pin metal3_halo_um]
    set head 0.37
    set outer [expr {0.45 + 0.15 + 0.21 + 0.18 + [dict get $size shift w] + 0.18 + 0.21}]
    # the comb ends the Metal2 space (Mn.b) below the load's upper pad, which reaches 0.3 um under its head
    set comb_height [expr {[dict get $size load l] + 0.67 - 0.19 + $head / 2.0 - 0.52 - 0.02}]
    set comb_w [polder::comb_width [dict get $size bypass ff] $comb_height -spine $head]
    set need [expr {$outer + $comb_w + $halo}]
    set start [expr {$ring_x0 + 0.15 + 0.6 + 0.8}]
    set widths {}
    foreach kind {sink pair tail} {
        dict set widths $kind [polder::mos_width sg13_lv_nmos [dict get $size $kind l] [dict get $size $kind nf]]
    }
    set centre [expr {$start + [dict get $widths sink] + [dict get $widths pair] + 2 * $gap + [dict get $widths tail] / 2.0}]
    set shift_sites [expr {max(0, int(ceil(($need - floor($centre / $site) * $site) / $site - 1e-9)))}]

    # nmos row, left to right
    set x [expr {$start + $shift_sites * $site}]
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
    set pin_n [expr {int(floor(([lindex [dict get $tail box] 0] + [lindex [dict get $tail box] 2]) / 2.0 / $site))}]
    set ring_x1 [expr {$row_x1 + 0.8 + 0.6 + 0.15}]
    set width [polder::sites [expr {max($ring_x1 + 0.42 + $shift_sites * $site, [polder::track [expr {$pin_n + 1}]] + $need)}]]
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

    # tail source down the gaps beside the tail to the ring's bottom edge
    polder::tail_drops $tail $gap $ring_y0

    # sink sources: the first column's Metal1 straight up to the ring's top edge
    foreach device [list $sink_n $sink_p] {
        lassign [dict get $device source] qx0 qy0 qx1 qy1
        set qx [expr {$qx0 + 0.1}]
        polder::wire metal1 0.16 [list $qx $qy0 $qx $ring_y1]
    }

    # upper half, each side from the cell edge inwards: the output wire and the shifter in the
    # outer column, then the bypass comb over the load, then the pin column over the tail
    set comb_y0 [expr {$ring_y1 + 0.08 + 0.18 + 0.05}]
    set top_limit [expr {$height - $rail - 0.18}]
    set shift_l [dict get $size shift l]
    set load_l [dict get $size load l]
    foreach side {n p} pair [list $pair_a $pair_b] sink [list $sink_n $sink_p] \
            drain_name {dy_n dy} out_name {Y_N Y} track [list $pin_n [expr {$pin_n + 1}]] {
        set mirror [expr {$side eq "n" ? 1 : -1}]
        set edge [expr {$side eq "n" ? 0.0 : $width}]
        set wire_x [expr {$edge + $mirror * 0.45}]
        set shift_x [expr {$edge + $mirror * (0.45 + 0.15 + 0.21 + 0.18 + [dict get $size shift w] / 2.0)}]
        set comb_outer [expr {$shift_x + $mirror * ([dict get $size shift w] / 2.0 + 0.18 + 0.21)}]
        set comb_inner [expr {[polder::track $track] - $mirror * $halo}]
        set comb_x0 [expr {min($comb_outer, $comb_inner)}]
        set comb_x1 [expr {max($comb_outer, $comb_inner)}]

        # the load under the comb, over the pair's drains, its lower head on the comb's lower spine
        set drain_x [polder::centre [dict get $pair drain]]
        # the spine is as tall as the rppd head's Metal2, which lands on it
        set spine_mid [expr {$comb_y0 + $head / 2.0}]
        set load [polder::device rppd {*}[polder::options [dict get $size load]] \
            -at [list [expr {$drain_x - [dict get $size load w] / 2.0}] [expr {$spine_mid - 0.19}]]]
        lassign [dict get $load t1] rx ry
        if {$ry + 0.3 > $height - $rail / 2.0} {
            error "polder: cmlbuf_x$drive loads are too long for the cell height"
        }
        polder::wire metal1 0.3 [list $rx $ry $rx [expr {$height - $rail / 2.0}]]
        polder::rect metal2 [expr {$rx - 0.18}] [expr {$ry - 0.3}] [expr {$rx + 0.18}] [expr {$ry + 0.185}]
        lassign [dict get $load box] lx0 - lx1 -
        set comb [polder::fingercap $comb_x0 $comb_y0 $comb_x1 [expr {$ry - 0.52}] [dict get $size bypass ff] \
            -spine $head -clear [list $lx0 $lx1]]
        polder::mark $drain_name metal2 $drain_x $spine_mid

        # the pair's drains up to the lower spine
        lassign [dict get $pair drain] dx0 dy0 dx1 dy1
        polder::wire metal2 0.3 [list $drain_x [expr {($dy0 + $dy1) / 2.0}] $drain_x $spine_mid]

        # the shifter beside the comb, its lower head on the lower spine's Metal1
        set shift [polder::device rppd {*}[polder::options [dict get $size shift]] \
            -at [list [expr {$shift_x - [dict get $size shift w] / 2.0}] [expr {$spine_mid - 0.19}]]]
        lassign [dict get $shift t2] hx hy
        polder::wire metal1 0.29 [list $hx $hy [expr {$side eq "n" ? $comb_x0 : $comb_x1}] $hy]
        polder::rect metal2 [expr {$hx - 0.18}] [expr {$hy - 0.3}] [expr {$hx + 0.18}] [expr {$hy + 0.185}]

        # output: the upper spine, the outer wire down to the sink drain and past the shifter's upper head
        lassign [dict get $comb top] tx0 ty0 tx1 ty1
        set top_y [expr {($ty0 + $ty1) / 2.0}]
        lassign [dict get $shift t1] sx sy
        lassign [dict get $sink drain] kx0 ky0 kx1 ky1
        set ky [expr {($ky0 + $ky1) / 2.0}]
        set kx [expr {$side eq "n" ? $kx0 : $kx1}]
        polder::wire metal2 0.29 [list [expr {$side eq "n" ? $tx0 : $tx1}] $top_y $wire_x $top_y $wire_x $ky $kx $ky]
        polder::wire metal2 0.29 [list $sx $sy $wire_x $sy]

        # output pin at the upper spine, reached by the spine's Metal1 across the halo
        set px [polder::track $track]
        polder::wire metal1 0.29 [list [expr {$side eq "n" ? $tx1 : $tx0}] $top_y $px $top_y]
        polder::via1 $px $top_y
        polder::pin $out_name $track [expr {$top_y - 0.125}] output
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
