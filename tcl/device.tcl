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

proc polder::mos {kind w l nf x y flip} {
    variable via_share
    check_size $kind $w $l

    # the straps need two via bands with Metal2 space between them
    set contact [expr {$w - 0.15}]
    set band [expr {$contact * $via_share / 100.0}]
    set gap [expr {$w - 0.35 - 2 * $band}]
    if {$band < 0.19 || $gap < 0.21} {
        error "polder: $kind finger width $w um is too narrow for separate source and drain straps (1.0 um or more)"
    }
    set name [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf m 1 \
        topc 1 botc 0 conn_gates 1 guard 0 viagate 0 \
        viasrc -$via_share viadrn +$via_share]

    # bounding box, lower left at x y
    set pitch [expr {$l + 0.38}]
    set width [expr {0.3 + $nf * $pitch}]
    set height [expr {$w + 0.55}]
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
    set diff [list 0.18 [expr {0.18 + $w}]]
    set top_band [list [expr {0.18 + $w - 0.175 - $band}] [expr {0.18 + $w - 0.175}]]
    set bottom_band [list [expr {0.355}] [expr {0.355 + $band}]]
    set gate [list [expr {0.18 + $w + 0.14}] [expr {0.18 + $w + 0.30}]]
    set place [list apply {{y height flip local} {
        if {$flip} { return [expr {$y + $height - $local}] }
        return [expr {$y + $local}]
    }} $y $height $flip]

    # source columns are even, drain columns odd
    set first [expr {$x + 0.15}]
    set source_x [list [expr {$first - 0.1}] [expr {$first + 2 * ($nf / 2) * $pitch + 0.1}]]
    set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
    set drain_x [list [expr {$first + $pitch - 0.1}] [expr {$first + $last_drain * $pitch + 0.1}]]

    set result [dict create instance $instance kind $kind w $w l $l nf $nf \
        box [list $x $y [expr {$x + $width}] [expr {$y + $height}]]]
    foreach {key xs ys} [list diff [list $x [expr {$x + $width}]] $diff \
                             gate [list [expr {$x + 0.15}] [expr {$x + $width - 0.15}]] $gate \
                             source $source_x $bottom_band drain $drain_x $top_band] {
        set y0 [{*}$place [lindex $ys 0]]
        set y1 [{*}$place [lindex $ys 1]]
        dict set result $key [list [lindex $xs 0] [expr {min($y0, $y1)}] [lindex $xs 1] [expr {max($y0, $y1)}]]
    }

    # straps over the via bands, widened where one column alone would miss the Metal2 minimum area
    foreach key {source drain} {
        lassign [dict get $result $key] sx0 sy0 sx1 sy1
        set need [expr {0.15 / ($sy1 - $sy0)}]
        if {$sx1 - $sx0 < $need} {
            set grow [expr {($need - ($sx1 - $sx0)) / 2.0}]
            set sx0 [expr {$sx0 - $grow}]
            set sx1 [expr {$sx1 + $grow}]
            dict set result $key [list $sx0 $sy0 $sx1 $sy1]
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
        box [list $x $y [expr {$x + $width}] [expr {$y + $height}]] \
        t1 [list $centre [expr {$y + $l + 0.67}]] t2 [list $centre [expr {$y + 0.19}]]]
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
