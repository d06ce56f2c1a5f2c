namespace eval polder::family {}

proc polder::family::cmlbias {drive guard} {
    if {$drive ne {}} {
        error "polder: cmlbias has no drives"
    }
    set height [polder::spec::height]
    set rail [polder::spec::get rail width_um]
    set vbn [polder::spec::get vbn center_um]
    set gap [polder::spec::get hardening nplus_space_um]
    set flip_y [expr {$vbn - 0.07}]
    set up_y [expr {$flip_y + 0.19}]

    # nmos row: name, net of the gate riser, net of the drain riser, size, flipped
    set nmos {
        startup_pull  {w 1.2 l 0.13 nf 1} 0
        startup_sense {w 3.5 l 1.0 nf 1} 1
        replica       {w 3.75 l 0.13 nf 2} 0
        diode         {w 7.0 l 1.0 nf 4} 1
        ota_a         {w 4.0 l 0.5 nf 4} 0
        ota_tail      {w 7.0 l 1.0 nf 1} 1
        ota_b         {w 4.0 l 0.5 nf 4} 0
    }
    set x [expr {0.42 + 0.15 + 0.8}]
    foreach {name size flip} $nmos {
        set device($name) [polder::device sg13_lv_nmos {*}[polder::options $size] -at [list $x [expr {$flip ? $flip_y : $up_y}]] -flip $flip]
        set x [expr {[lindex [dict get $device($name) box] 2] + $gap}]
    }
    set nmos_x1 [expr {$x - $gap + 0.8 + 0.15}]
    set nmos_top 0
    foreach {name size flip} $nmos {
        set nmos_top [expr {max($nmos_top, [lindex [dict get $device($name) box] 3])}]
    }
    set ring_n [list 0.42 0.42 $nmos_x1 [expr {$nmos_top + 0.35}]]

    # pmos row, gate bars facing the channel, under the VDD rail
    set pmos {
        startup_up {w 0.5 l 10.0 nf 1}
        mirror_a   {w 2.6 l 2.0 nf 2}
        mirror_b   {w 2.6 l 2.0 nf 2}
        source_rep {w 10.0 l 2.0 nf 4}
        source_ref {w 10.0 l 2.0 nf 4}
        source_vbn {w 10.0 l 2.0 nf 4}
        comp       {w 10.0 l 10.0 nf 2}
    }
    set nwell_top [expr {$height - [polder::spec::get edge nwell_um]}]
    set ring_p_top [expr {$nwell_top - 0.15 - 0.24}]
    set pmos_top [expr {$ring_p_top - 0.15 - 0.2}]
    set tallest 0
    foreach {name size} $pmos {
        set tallest [expr {max($tallest, [dict get $size w])}]
    }
    set pmos_y [expr {$pmos_top - $tallest - 0.68}]
    set ring_p_x0 [expr {[polder::spec::get edge nwell_um] + 0.15 + 0.24}]
    set x [expr {$ring_p_x0 + 0.15 + 0.6}]
    foreach {name size} $pmos {
        set device($name) [polder::device sg13_lv_pmos {*}[polder::options $size] -at [list $x $pmos_y] -flip 1]
        set x [expr {[lindex [dict get $device($name) box] 2] - 0.62 + 1.0}]
    }
    set pmos_x1 [expr {$x - 1.0 + 0.62 + 0.6 + 0.15}]
    set ring_p [list $ring_p_x0 [expr {$pmos_y - 0.45}] $pmos_x1 $ring_p_top]

    # rings and rails
    set bank_x [expr {max($nmos_x1, $pmos_x1) + 0.15 + 1.0}]
    set resistors {
        replica_upper {w 1.0 l 17.25}
        replica_lower {w 1.0 l 17.25}
        reference_upper {w 1.0 l 21.42}
        reference_lower {w 1.0 l 21.42}
    }
    set x $bank_x
    foreach {name size} $resistors {
        set device($name) [polder::device rppd {*}[polder::options $size] -at [list $x 1.9]]
        set x [expr {$x + [dict get $size w] + 1.2}]
    }
    set width [polder::sites [expr {$x - 1.2 + 1.0}]]
    if {$guard eq "full"} {
        polder::ring ptap {*}$ring_n
        polder::ring ntap {*}$ring_p
    } else {
        error "polder: cmlbias is drawn with its rings only"
    }
    polder::rails $width

    # vbn gates, and the diode's drain onto the VBN track
    foreach name {startup_sense diode ota_tail} {
        lassign [dict get $device($name) gate] gx0 gy0 gx1 gy1
        polder::via1 [expr {($gx0 + $gx1) / 2.0}] $vbn
    }
    lassign [dict get $device(diode) drain] dx0 dy0 dx1 dy1
    polder::rect metal2 $dx0 $vbn $dx1 $dy1

    # ota tail: both input sources and the tail drain on the lower strap level
    lassign [dict get $device(ota_a) source] sx0 sy0
    lassign [dict get $device(ota_b) source] - - sx1 sy1
    lassign [dict get $device(ota_tail) drain] - ty0 - ty1
    polder::rect metal2 $sx0 $sy0 $sx1 [expr {min($sy1, $ty1)}]
    polder::mark ota_tail metal2 [expr {($sx0 + $sx1) / 2.0}] [expr {($sy0 + min($sy1, $ty1)) / 2.0}]

    # vss: the first source column of each grounded nmos, away from its gate bar, to the ring
    lassign $ring_n rx0 ry0 rx1 ry1
    foreach name {startup_pull replica startup_sense diode ota_tail} {
        set d $device($name)
        set column [lindex [dict get $d columns] 0]
        lassign [dict get $d diff] - dy0 - dy1
        if {[dict get $d flip]} {
            polder::wire metal1 0.16 [list $column [expr {$dy1 - 0.2}] $column $ry1]
        } else {
            polder::wire metal1 0.16 [list $column [expr {$dy0 + 0.2}] $column $ry0]
        }
    }

    # vdd: the first source column of each pmos, and the drain column of the capacitor
    lassign $ring_p px0 py0 px1 py1
    foreach name {startup_up mirror_a mirror_b source_rep source_ref source_vbn comp} {
        set d $device($name)
        lassign [dict get $d diff] - dy0 - dy1
        set columns [list [lindex [dict get $d columns] 0]]
        if {$name eq "comp"} {
            lappend columns [lindex [dict get $d columns] 1]
        }
        foreach column $columns {
            polder::wire metal1 0.16 [list $column [expr {$dy1 - 0.2}] $column $py1]
        }
    }

    # resistor bank: series joins at the top, the reference's foot on VSS
    foreach {a b} {replica_upper replica_lower reference_upper reference_lower} {
        lassign [dict get $device($a) t1] ax ay
        lassign [dict get $device($b) t1] bx by
        polder::wire metal1 0.3 [list $ax $ay $bx $by]
    }
    lassign [dict get $device(reference_lower) t2] fx fy
    polder::wire metal1 0.3 [list $fx $fy $fx [expr {$rail / 2.0}]]
    polder::mark replica_mid metal1 [lindex [dict get $device(replica_upper) t1] 0] [lindex [dict get $device(replica_upper) t1] 1]
    polder::mark reference_mid metal1 [lindex [dict get $device(reference_upper) t1] 0] [lindex [dict get $device(reference_upper) t1] 1]

    # channel between the rings
    set risers {}
    foreach {name gate drain} {startup_pull startup pbias replica replica_gate replica_drain ota_a reference ota_mirror ota_b replica_gate pbias} {
        set d $device($name)
        lappend risers [polder::gate_riser $d $gate]
        lassign [dict get $d drain] - ey0 - ey1
        lappend risers [list $drain [lindex [dict get $d columns] 1] [expr {($ey0 + $ey1) / 2.0}]]
    }
    foreach {name gate drain} {startup_up VSS startup mirror_a ota_mirror ota_mirror mirror_b ota_mirror pbias source_rep pbias replica_gate source_ref pbias reference source_vbn pbias VBN comp pbias {}} {
        set d $device($name)
        lappend risers [polder::gate_riser $d $gate]
        if {$drain ne {}} {
            lassign [dict get $d drain] - ey0 - ey1
            set columns [dict get $d columns]
            lappend risers [list $drain [lindex $columns [expr {[llength $columns] > 4 ? 3 : 1}]] [expr {($ey0 + $ey1) / 2.0}]]
        }
    }

    # start-up sense drain and VBN climb through the gaps beside their devices
    set sense $device(startup_sense)
    lassign [dict get $sense drain] qx0 qy0 qx1 qy1
    set gx [expr {[lindex [dict get $sense box] 2] + $gap / 2.0}]
    set qy [expr {($qy0 + $qy1) / 2.0}]
    polder::wire metal2 0.3 [list $qx0 $qy $gx $qy]
    lappend risers [list startup $gx $qy]
    set vx [expr {[lindex [dict get $device(diode) box] 2] + $gap / 2.0}]
    lappend risers [list VBN $vx $vbn]

    # VSS from the ring's top edge, at its right end
    set sx [expr {$rx1 - 0.6}]
    polder::via1 $sx $ry1
    lappend risers [list VSS $sx $ry1]

    # resistor feet
    foreach {name net} {replica_upper replica_gate replica_lower replica_drain reference_upper reference} {
        lassign [dict get $device($name) t2] tx ty
        lappend risers [list $net $tx $ty]
    }

    set channel_y0 [expr {$ry1 + 0.08 + 0.3}]
    set nets {VSS startup pbias replica_gate replica_drain VBN reference ota_mirror}
    polder::channel $channel_y0 0.52 $nets $risers
    return $width
}
