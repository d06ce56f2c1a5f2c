namespace eval polder::family {}

proc polder::family::cmllat_sizes {drive} {
    switch -- $drive {
        1 {
            return {
                pair {w 5.0 l 0.13 nf 8}
                hold {w 5.0 l 0.13 nf 8}
                clock {w 8.0 l 0.13 nf 10}
                tail {w 7.0 l 1.0 nf 16}
                sink {w 7.0 l 1.0 nf 1}
                load {w 1.0 l 14.3}
                shift {w 0.5 l 12.5}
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
    set nets {Q_N Q dq_n dq t_sample t_hold D D_N CK CK_N}
    set channel_y1 [expr {$channel_y0 + [llength $nets] * 0.52}]
    set x [expr {$ring_x1 + 0.15 + 1.0}]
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

    # vss: sources of the tail and the sinks up to the ring's top edge
    foreach name {sink_n tail sink_p} {
        polder::source_drop [dict get $d $name] $ring_y1
    }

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

    # pins above the channel, each pair on adjacent tracks, over the clock pair
    set site [polder::spec::get site_um]
    set first [expr {int(ceil(([lindex [dict get $d clock_a box] 0] + 1.5) / $site))}]
    set pin_y [expr {$channel_y1 + 0.6}]
    set track $first
    foreach {name direction} {D input D_N input CK input CK_N input Q output Q_N output} {
        set pin [polder::pin $name $track $pin_y $direction]
        lappend risers [list $name [lindex $pin 0] $pin_y]
        incr track
    }
    polder::channel $channel_y0 0.52 $nets $risers
    return $width
}
