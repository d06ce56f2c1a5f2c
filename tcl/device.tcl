namespace eval polder {
    variable devices {sg13_lv_nmos sg13_lv_pmos rppd ptap1 ntap1}
    variable via_share 30
}

proc polder::kit_defaults {kind} {
    if {[info commands ::sg13g2::${kind}_defaults] eq {}} {
        error "polder: the kit's device generator for $kind is not loaded (start Magic with the kit's magicrc)"
    }
    return [::sg13g2::${kind}_defaults]
}

# Place a device with its bounding box's lower left corner at x y.
# MOS: -w is the finger width, -nf the finger count; -flip 1 puts the gate bar at the bottom.
# Returns the device's geometry: box, diff, gate, source, drain (or t1 t2 for rppd).
proc polder::device {kind args} {
    variable devices
    if {$kind ni $devices} {
        error "polder: unknown device $kind (known: [join $devices {, }])"
    }
    set options [dict merge {-w 1.0 -l 0.13 -nf 1 -at {0 0} -flip 0} $args]
    foreach key [dict keys $options] {
        if {$key ni {-w -l -nf -at -flip}} {
            error "polder: device option $key is unknown"
        }
    }
    lassign [dict get $options -at] x y
    set w [dict get $options -w]
    set l [dict get $options -l]
    set nf [dict get $options -nf]
    foreach {name value} [list width $w length $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "polder: $kind $name $value is not a positive number"
        }
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "polder: $kind finger count $nf is not a whole number of at least 1"
    }
    switch -- $kind {
        sg13_lv_nmos - sg13_lv_pmos { return [mos $kind $w $l $nf $x $y [dict get $options -flip]] }
        rppd { return [resistor $kind $w $l $x $y] }
        ptap1 - ntap1 { return [tap $kind $w $l $x $y] }
    }
}

proc polder::check_size {kind w l} {
    set defaults [kit_defaults $kind]
    if {$w < [dict get $defaults wmin] - 1e-9} {
        error "polder: $kind width $w um is below the kit's minimum of [dict get $defaults wmin] um"
    }
    if {$l < [dict get $defaults lmin] - 1e-9} {
        error "polder: $kind length $l um is below the kit's minimum of [dict get $defaults lmin] um"
    }
}

# width of the box that polder::mos draws for a device, which a cell needs before it places one
proc polder::mos_width {kind l nf} {
    set margin_x [expr {$kind eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    expr {0.3 + $nf * ($l + 0.38) + 2 * $margin_x}
}

proc polder::mos {kind w l nf x y flip} {
    variable via_share
    check_size $kind $w $l

    # two via bands, each at most via_share of the contact, with Metal2 space between their pads;
    # a single finger has its source and drain in separate columns, so its bands may overlap
    set contact [expr {$w - 0.15}]
    set band [expr {min($contact * $via_share / 100.0, ($w - 0.65) / 2.0)}]
    set share [expr {int(floor(100.0 * $band / $contact))}]
    if {$nf == 1 && $share * $contact / 100.0 < 0.19} {
        # one finger: the bands sit in separate columns and may overlap, but a via band
        # over the whole contact pushes its Metal1 endcap into the gate bar's space
        set share [expr {int(ceil(100.0 * 0.19 / $contact))}]
        if {$share > 90} {
            error "polder: $kind finger width $w um is too narrow for a via on each terminal"
        }
    }
    set band [expr {$contact * $share / 100.0}]
    if {$band < 0.19} {
        error "polder: $kind finger width $w um is too narrow for separate source and drain straps"
    }
    set name [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf m 1 \
        topc 1 botc 0 conn_gates 1 guard 0 viagate 0 \
        viasrc -$share viadrn +$share]

    # the PMOS generator draws its own NWell 0.31 um around the diffusion
    if {$kind eq "sg13_lv_pmos"} {
        set margin_x 0.31
        set margin_y 0.31
    } else {
        set margin_x 0.0
        set margin_y 0.18
    }

    # bounding box, lower left at x y
    set pitch [expr {$l + 0.38}]
    set width [mos_width $kind $l $nf]
    set height [expr {$w + $margin_y + 0.37}]
    area $x $y $x $y
    set orient [expr {$flip ? "v" : "0"}]
    set instance [getcell $name $orient]
    select cell $instance
    lassign [box values] bx0 by0 bx1 by1
    select clear
    if {abs($bx1 - $bx0 - $width) > 0.006 || abs($by1 - $by0 - $height) > 0.006} {
        error "polder: $kind $w/$l/$nf drew [expr {$bx1 - $bx0}] x [expr {$by1 - $by0}] um, not $width x $height"
    }

    # local y, measured up from the box for an upright device
    set bottom $margin_y
    set top [expr {$margin_y + $w}]
    set diff [list $bottom $top]
    # the straps cover the generator's via pads, which reach 0.045 um past the vias
    set top_band [list [expr {$top - 0.175 - $band - 0.045}] [expr {$top - 0.175 + 0.045}]]
    set bottom_band [list [expr {$bottom + 0.175 - 0.045}] [expr {$bottom + 0.175 + $band + 0.045}]]
    set gate [list [expr {$top + 0.14}] [expr {$top + 0.30}]]
    set place [list apply {{y height flip local} {
        if {$flip} { return [expr {$y + $height - $local}] }
        return [expr {$y + $local}]
    }} $y $height $flip]

    # source columns are even, drain columns odd
    set left [expr {$x + $margin_x}]
    set right [expr {$x + $width - $margin_x}]
    set first [expr {$left + 0.15}]
    set source_x [list [expr {$first - 0.1}] [expr {$first + 2 * ($nf / 2) * $pitch + 0.1}]]
    set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
    set drain_x [list [expr {$first + $pitch - 0.1}] [expr {$first + $last_drain * $pitch + 0.1}]]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [snap [expr {$first + $k * $pitch}]]
    }

    set result [dict create instance $instance kind $kind w $w l $l nf $nf flip $flip columns $columns \
        box [lmap v [list $x $y [expr {$x + $width}] [expr {$y + $height}]] {snap $v}]]
    foreach {key xs ys} [list diff [list $left $right] $diff \
                             gate [list [expr {$left + 0.15}] [expr {$right - 0.15}]] $gate \
                             source $source_x $bottom_band drain $drain_x $top_band] {
        set y0 [{*}$place [lindex $ys 0]]
        set y1 [{*}$place [lindex $ys 1]]
        dict set result $key [lmap v [list [lindex $xs 0] [expr {min($y0, $y1)}] [lindex $xs 1] [expr {max($y0, $y1)}]] {snap $v}]
    }

    # straps over the via bands, widened where one column alone would miss the Metal2 minimum area
    foreach key {source drain} {
        lassign [dict get $result $key] sx0 sy0 sx1 sy1
        set need [expr {0.15 / ($sy1 - $sy0)}]
        if {$sx1 - $sx0 < $need} {
            set grow [expr {($need - ($sx1 - $sx0)) / 2.0}]
            set sx0 [expr {$sx0 - $grow}]
            set sx1 [expr {$sx1 + $grow}]
            dict set result $key [lmap v [list $sx0 $sy0 $sx1 $sy1] {snap $v}]
        }
        rect metal2 $sx0 $sy0 $sx1 $sy1
    }
    return $result
}

proc polder::resistor {kind w l x y} {
    check_size $kind $w $l
    set name [magic::gencell_makecell sg13g2::$kind w $w l $l m 1 nx 1 bar 0 guard 0 snake 0]
    set width $w
    set height [expr {$l + 0.86}]
    area $x $y $x $y
    set instance [getcell $name]
    select cell $instance
    lassign [box values] bx0 by0 bx1 by1
    select clear
    if {abs($bx1 - $bx0 - $width) > 0.006 || abs($by1 - $by0 - $height) > 0.006} {
        error "polder: $kind $w/$l drew [expr {$bx1 - $bx0}] x [expr {$by1 - $by0}] um, not $width x $height"
    }
    set centre [expr {$x + $w / 2.0}]
    return [dict create instance $instance kind $kind w $w l $l \
        box [lmap v [list $x $y [expr {$x + $width}] [expr {$y + $height}]] {snap $v}] \
        t1 [lmap v [list $centre [expr {$y + $l + 0.67}]] {snap $v}] t2 [lmap v [list $centre [expr {$y + 0.19}]] {snap $v}]]
}

# a tap patch of w by l um, contacted and covered by Metal1
proc polder::tap {kind w l x y} {
    if {$w < 0.3 || $l < 0.3} {
        error "polder: $kind $w x $l um is below the 0.3 um tap that a contact needs"
    }
    lassign [expr {$kind eq "ptap1" ? {psc psd} : {nsc nsd}}] contact diffusion
    rect $diffusion $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect metal1 [expr {$x + 0.07}] [expr {$y + 0.07}] [expr {$x + $w - 0.07}] [expr {$y + $l - 0.07}]
    rect $contact [expr {$x + 0.07}] [expr {$y + 0.07}] [expr {$x + $w - 0.07}] [expr {$y + $l - 0.07}]
    return [dict create kind $kind box [list $x $y [expr {$x + $w}] [expr {$y + $l}]]]
}
