namespace eval polder::family {}

proc polder::family::cmllat_sizes {drive} {
    switch -- $drive {
        1 {
            return {
                pair {w 5.0 l 0.13 nf 6}
                hold {w 5.0 l 0.13 nf 6}
                clock {w 7.5 l 0.13 nf 8}
                tail {w 8.0 l 1.0 nf 14}
                sink {w 5.6 l 1.0 nf 2}
                load {w 1.0 l 14.3}
                shift {w 0.5 l 7.81}
                bypass {ff 540}
            }
        }
    }
    error "polder: cmllat has no drive $drive"
}

# Clock pair beside the tail, sample pair on the left and hold pair on the right, sinks at the
# ends; each pair's common source is a strap on the lower level with a riser in the gap between
# its two devices. Loads and shifters stand in a bank on the right.
proc polder::family::cmllat {drive guard} {
    set size [cmllat_sizes $drive]
    set height [polder::spec::height]
    set rail [polder::spec::get rail width_um]
    set vbn [polder::spec::get vbn center_um]
    set gap [polder::spec::get hardening nplus_space_um]
    set flip_y [expr {$vbn - 0.07}]
    set up_y [expr {$flip_y + 0.19}]
    set ring_x0 0.42
    set ring_y0 0.42

    # nmos row
    # the two devices of each upper pair carry the storage nodes on their drains, so their
    # diffusions stand the storage distance apart, not only the n+ spacing
    set storage [polder::spec::get hardening storage_distance_um]
    set d [polder::row [expr {$ring_x0 + 0.15 + 0.8}] $gap $up_y $flip_y [list \
        sink_n sg13_lv_nmos [dict get $size sink] 1 {} \
        sample_a sg13_lv_nmos [dict get $size pair] 0 {} \
        sample_b sg13_lv_nmos [dict get $size pair] 0 $storage \
        clock_a sg13_lv_nmos [dict get $size clock] 0 {} \
        tail sg13_lv_nmos [dict get $size tail] 1 {} \
        clock_b sg13_lv_nmos [dict get $size clock] 0 {} \
        hold_a sg13_lv_nmos [dict get $size hold] 0 {} \
        hold_b sg13_lv_nmos [dict get $size hold] 0 $storage \
        sink_p sg13_lv_nmos [dict get $size sink] 1 {}]]
    set top 0
    dict for {name device} $d {
        set top [expr {max($top, [lindex [dict get $device box] 3])}]
    }
    set ring_x1 [expr {[lindex [dict get $d sink_p box] 2] + 0.8 + 0.15}]
    set ring_y1 [expr {$top + 0.35}]

    # resistor bank, its feet under the channel and its heads above it
    set channel_y0 [expr {$ring_y1 + 0.08 + 0.3}]
    set nets {Q_N dq_n dq Q t_sample t_hold D D_N CK CK_N}
    set channel_y1 [expr {$channel_y0 + [llength $nets] * 0.52}]
    # the combs stand between the pins at the left edge and the bank, which moves right when
    # the two combs need more room than the ring gives
    set site [polder::spec::get site_um]
    set first [expr {int(ceil(1.0 / $site))}]
    set last [polder::track [expr {$first + 5}]]
    set halo [polder::spec::get pin metal3_halo_um]
    set comb_y0 [expr {$channel_y1 + 0.3}]
    set comb_y1 [expr {$height - $rail - 0.22}]
    set span [polder::comb_width [dict get $size bypass ff] [expr {$comb_y1 - $comb_y0 - 0.02}]]
    set combs_x0 [expr {$last + max($halo, 0.12 + 0.21 + 0.15 + 0.15 + 0.21)}]
    set combs_x1 [expr {$combs_x0 + 2 * $span + 4 * (0.15 + 0.21) + 0.9}]
    set x [expr {max($ring_x1 + 0.15, $combs_x1) + 1.0}]
    set bank_x0 $x
    foreach name {load_n shift_n load_p shift_p} kind {load shift load shift} {
        set l [dict get $size $kind l]
        set y [expr {max(1.9, $channel_y1 + 0.4 + 0.19 - $l - 0.67)}]
        set r($name) [polder::device rppd {*}[polder::options [dict get $size $kind]] -at [list $x $y]]
        set x [expr {$x + [dict get $size $kind w] + 1.2}]
    }
    set width [polder::sites [expr {$x - 1.2 + 1.0}]]
    polder::guard ptap $guard $ring_x0 $ring_y0 $ring_x1 $ring_y1
    polder::rails $width

    # gates on VBN
    foreach name {sink_n tail sink_p} {
        lassign [dict get $d $name gate] gx0 - gx1 -
        polder::via1 [expr {($gx0 + $gx1) / 2.0}] $vbn
    }

    # lower straps: tail, and each upper pair's common source
    foreach {left middle right net} {clock_a tail clock_b tail sample_a {} sample_b t_sample hold_a {} hold_b t_hold} {
        lassign [dict get $d $left source] sx0 sy0
        lassign [dict get $d $right source] - - sx1 sy1
        if {$middle ne {}} {
            lassign [dict get $d $middle drain] - - - my1
            set sy1 [expr {min($sy1, $my1)}]
        }
        polder::rect metal2 $sx0 $sy0 $sx1 $sy1
        polder::mark $net metal2 [expr {($sx0 + $sx1) / 2.0}] [expr {($sy0 + $sy1) / 2.0}]
    }

    # storage nodes, on the hold pair's drains
    foreach {name net} {hold_a dq_n hold_b dq} {
        lassign [dict get $d $name drain] ex0 ey0 ex1 ey1
        polder::mark $net metal2 [expr {($ex0 + $ex1) / 2.0}] [expr {($ey0 + $ey1) / 2.0}]
    }

    # vss: sources of the tail and the sinks up to the ring's top edge, and the tail's also down
    # the gaps beside it to the ring's bottom edge
    foreach name {sink_n tail sink_p} {
        polder::source_drop [dict get $d $name] $ring_y1
    }
    polder::tail_drops [dict get $d tail] $gap $ring_y0

    # loads to VDD; their upper Metal2 pads need the minimum area
    foreach name {load_n load_p} {
        lassign [dict get $r($name) t1] rx ry
        polder::wire metal1 0.3 [list $rx $ry $rx [expr {$height - $rail / 2.0}]]
        polder::rect metal2 [expr {$rx - 0.18}] [expr {$ry - 0.3}] [expr {$rx + 0.18}] [expr {$ry + 0.185}]
    }

    # channel
    set risers {}
    foreach {name gate drain} {sample_a D dq_n sample_b D_N dq hold_a Q dq_n hold_b Q_N dq clock_a CK t_sample clock_b CK_N t_hold} {
        lappend risers [polder::gate_riser [dict get $d $name] $gate]
        lappend risers [polder::drain_riser [dict get $d $name] $drain]
    }
    lappend risers [polder::side_riser [dict get $d sink_n] drain right $gap Q_N]
    lappend risers [polder::side_riser [dict get $d sink_p] drain left $gap Q]
    lappend risers [polder::side_riser [dict get $d sample_a] source right $gap t_sample]
    lappend risers [polder::side_riser [dict get $d hold_a] source right $gap t_hold]
    foreach {name foot head} {load_n dq_n {} shift_n dq_n Q_N load_p dq {} shift_p dq Q} {
        lassign [dict get $r($name) t2] tx ty
        lappend risers [list $foot $tx $ty]
        if {$head ne {}} {
            lassign [dict get $r($name) t1] hx hy
            lappend risers [list $head $hx $hy]
        }
    }

    # pins above the channel at the left edge, each pair on adjacent tracks
    set pin_y [expr {$channel_y1 + 0.6}]
    set track $first
    foreach {name direction} {D input D_N input CK input CK_N input Q output Q_N output} {
        set pin [polder::pin $name $track $pin_y $direction]
        lappend risers [list $name [lindex $pin 0] $pin_y]
        incr track
    }

    # bypass combs above the channel; each output comes down beside its comb and each drain from
    # the middle of the lower spine
    set x0 $combs_x0
    foreach {drain out} {dq_n Q_N dq Q} {
        set wire_x [polder::free_x [expr {$x0 - 0.21 - 0.15}] $out $risers]
        set x0 [expr {$wire_x + 0.15 + 0.21}]
        set comb [polder::fingercap $x0 $comb_y0 [expr {$x0 + $span}] $comb_y1 [dict get $size bypass ff]]
        lassign [dict get $comb bottom] bx0 by0 bx1 by1
        lassign [dict get $comb top] tx0 ty0 tx1 ty1
        set bottom_x [polder::free_x [expr {($bx0 + $bx1) / 2.0}] $drain $risers]
        lappend risers [list $drain $bottom_x [expr {($by0 + $by1) / 2.0}]]
        set top_y [expr {($ty0 + $ty1) / 2.0}]
        polder::wire metal2 0.29 [list $tx0 $top_y $wire_x $top_y $wire_x $comb_y0]
        lappend risers [list $out $wire_x $comb_y0]
        if {[lindex [dict get $comb box] 2] > $bank_x0 - 1.0 + 1e-9} {
            error "polder: cmllat_x$drive comb of $out reaches the resistor bank"
        }
        set x0 [expr {$x0 + $span + 2 * (0.15 + 0.21)}]
    }
    polder::channel $channel_y0 0.52 $nets $risers
    return $width
}
