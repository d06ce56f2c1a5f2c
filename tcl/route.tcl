namespace eval polder {
    variable grid 0.005
    variable pad {0.105 0.155}
}

proc polder::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc polder::area {x0 y0 x1 y1} {
    set xs [lsort -real [list [snap $x0] [snap $x1]]]
    set ys [lsort -real [list [snap $y0] [snap $y1]]]
    box values [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
}

proc polder::rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
    return [list $x0 $y0 $x1 $y1]
}

# a wire of width w along a list of points, with square ends
proc polder::wire {layer width points} {
    set half [expr {$width / 2.0}]
    set points [lmap value $points {snap $value}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq {}} {
            break
        }
        if {abs($x0 - $x1) > 1e-9 && abs($y0 - $y1) > 1e-9} {
            error "polder: wire segment ($x0 $y0) to ($x1 $y1) is not Manhattan"
        }
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# via1 centred on x y; its pads take the endcap enclosure above and below (left and right when
# horizontal), so vias on adjacent tracks clear
proc polder::via1 {x y {direction vertical}} {
    variable pad
    lassign $pad px py
    if {$direction eq "horizontal"} {
        lassign $pad py px
    }
    set x [snap $x]
    set y [snap $y]
    rect metal1 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect metal2 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# as many via1 on x as fit between y0 and y1, at the via pitch
proc polder::via_column {x y0 y1} {
    variable pad
    set pitch [expr {0.2 + [kit_rule V1.b]}]
    set count [expr {int(floor(($y1 - $y0 - 2 * [lindex $pad 1]) / $pitch + 1e-9)) + 1}]
    if {$count < 1} {
        error "polder: no via1 fits between y $y0 and $y1"
    }
    set first [expr {($y0 + $y1) / 2.0 - ($count - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        via1 $x [expr {$first + $i * $pitch}]
    }
    return $count
}

proc polder::mark {name layer x y} {
    area $x $y $x $y
    label $name c $layer
}

proc polder::terminal {name layer x0 y0 x1 y1 {use signal}} {
    rect $layer $x0 $y0 $x1 $y1
    area $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    port use $use
    port class [expr {$use eq "signal" ? "input" : "inout"}]
    select clear
}

# the VSS and VDD rails and, unless told no_vbn, the VBN track, across the whole width
proc polder::rails {width {vbn vbn}} {
    set height [spec::height]
    set rail [spec::get rail width_um]
    terminal VSS metal1 0 0 $width $rail ground
    terminal VDD metal1 0 [expr {$height - $rail}] $width $height power
    if {$vbn eq "no_vbn"} {
        return
    }
    set centre [spec::get vbn center_um]
    set half [expr {[spec::get vbn width_um] / 2.0}]
    terminal VBN metal2 0 [expr {$centre - $half}] $width [expr {$centre + $half}] signal
    port class inout
}

# x of vertical track n (Metal2 pin tracks, offset 0)
proc polder::track {n} {
    return [snap [expr {$n * [spec::get site_um] * [spec::get pin pitch_sites]}]]
}

# a signal pin on Metal2 track n, from y0 up; returns its centre
proc polder::pin {name n y0 {direction input}} {
    set x [track $n]
    set half [expr {[spec::get pin width_um] / 2.0}]
    set y1 [expr {$y0 + [spec::get pin length_um]}]
    terminal $name metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    select area label
    port class $direction
    select clear
    return [list $x [expr {($y0 + $y1) / 2.0}]]
}

# a closed tap ring on the centre line of the box x0 y0 x1 y1
proc polder::ring {kind x0 y0 x1 y1} {
    switch -- $kind {
        ptap { set contact psc; set diffusion psd }
        ntap { set contact nsc; set diffusion nsd }
        default { error "polder: ring kind $kind is neither ptap nor ntap" }
    }
    set width [spec::get ring width_um]
    set half [expr {$width / 2.0}]
    set core [expr {$half - 0.07}]
    if {$kind eq "ntap"} {
        rect nwell [expr {$x0 - $half - 0.24}] [expr {$y0 - $half - 0.24}] [expr {$x1 + $half + 0.24}] [expr {$y1 + $half + 0.24}]
    }
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1  $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect $diffusion [expr {$a0 - $half}] [expr {$b0 - $half}] [expr {$a1 + $half}] [expr {$b1 + $half}]
    }
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1  $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect metal1 [expr {$a0 - $core}] [expr {$b0 - $core}] [expr {$a1 + $core}] [expr {$b1 + $core}]
    }
    # contacts stop short of the corners, where the kit's own ring has none either
    set gap 0.3
    rect $contact [expr {$x0 - $core}] [expr {$y0 + $gap}] [expr {$x0 + $core}] [expr {$y1 - $gap}]
    rect $contact [expr {$x1 - $core}] [expr {$y0 + $gap}] [expr {$x1 + $core}] [expr {$y1 - $gap}]
    rect $contact [expr {$x0 + $gap}] [expr {$y0 - $core}] [expr {$x1 - $gap}] [expr {$y0 + $core}]
    rect $contact [expr {$x0 + $gap}] [expr {$y1 - $core}] [expr {$x1 - $gap}] [expr {$y1 + $core}]
}

# A routing channel: each net gets a horizontal Metal1 track, and every riser is a
# Metal2 line from its start (outside the channel) to its net's track, with a via there.
# Where a riser from below and one from above share an x, the lower one's net takes the
# lower track; the tracks follow the given order otherwise.
# risers: list of {net x y}. Returns a dict of net -> track y.
proc polder::channel {y0 pitch nets risers} {
    foreach riser $risers {
        if {[lindex $riser 0] ni $nets} {
            error "polder: riser of [lindex $riser 0] has no track"
        }
    }
    set middle [expr {$y0 + [llength $nets] * $pitch / 2.0}]

    # order constraints from risers that share an x
    set below {}
    foreach net $nets {
        dict set below $net {}
    }
    foreach a $risers {
        foreach b $risers {
            lassign $a net_a xa ya
            lassign $b net_b xb yb
            if {$net_a eq $net_b || abs($xa - $xb) >= 0.45 - 1e-6} {
                continue
            }
            if {($ya < $middle) == ($yb < $middle)} {
                error "polder: risers of $net_a and $net_b enter the channel from one side at x $xa and $xb"
            }
            if {$ya < $middle} {
                dict lappend below $net_b $net_a
            }
        }
    }

    # tracks bottom up, in the given order where the constraints leave a choice
    set order {}
    set left $nets
    while {[llength $left] > 0} {
        set found {}
        foreach net $left {
            set ready 1
            foreach lower [dict get $below $net] {
                if {$lower ni $order} {
                    set ready 0
                }
            }
            if {$ready} {
                set found $net
                break
            }
        }
        if {$found eq {}} {
            error "polder: no track order suits the risers of [join $left {, }]"
        }
        lappend order $found
        set left [lsearch -all -inline -not -exact $left $found]
    }

    set tracks {}
    set i 0
    foreach net $order {
        dict set tracks $net [snap [expr {$y0 + ($i + 0.5) * $pitch}]]
        incr i
    }
    # risers of one net closer than a riser pitch share one via and a Metal2 bridge
    foreach net $order {
        set track [dict get $tracks $net]
        set xs {}
        foreach riser $risers {
            lassign $riser name x y
            if {$name eq $net} {
                wire metal2 0.24 [list $x $y $x $track]
                lappend xs $x
            }
        }
        set xs [lsort -real $xs]
        set last {}
        foreach x $xs {
            if {$last ne {} && $x - $last < 0.45} {
                rect metal2 [expr {$last - 0.12}] [expr {$track - 0.155}] [expr {$x + 0.12}] [expr {$track + 0.155}]
                continue
            }
            via1 $x $track
            set last $x
        }
        if {[llength $xs] > 1} {
            wire metal1 0.2 [list [lindex $xs 0] $track [lindex $xs end] $track]
        }
    }
    return $tracks
}

# the least x at or right of x where a riser of net stays a riser pitch from those of other nets
proc polder::free_x {x net risers} {
    set x [snap $x]
    set moved 1
    while {$moved} {
        set moved 0
        foreach riser $risers {
            lassign $riser name rx
            if {$name ne $net && abs($rx - $x) < 0.45 - 1e-6} {
                set x [snap [expr {$rx + 0.45}]]
                set moved 1
            }
        }
    }
    return $x
}

# Guard of a device group: with guard full a closed tap ring; with guard none the same Metal1
# frame, so the cell is wired alike, over tap patches along its lower edge no further apart than
# the latch-up distance allows
proc polder::guard {kind guard x0 y0 x1 y1} {
    if {$guard eq "full"} {
        ring $kind $x0 $y0 $x1 $y1
        return
    }
    set core [expr {[spec::get ring width_um] / 2.0 - 0.07}]
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1  $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect metal1 [expr {$a0 - $core}] [expr {$b0 - $core}] [expr {$a1 + $core}] [expr {$b1 + $core}]
    }
    set tap [expr {[spec::get ring width_um] + 0.7}]
    set count [expr {int(ceil(($x1 - $x0) / [spec::get ring latchup_distance_um])) + 1}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * ($x1 - $x0) / ($count - 1)}]
        set y [expr {$kind eq "ptap" ? $y0 : $y1}]
        set cx [expr {min(max($x, $x0 + $tap / 2.0 - 0.15), $x1 - $tap / 2.0 + 0.15)}]
        device [expr {$kind eq "ptap" ? "ptap1" : "ntap1"}] -w $tap -l [spec::get ring width_um] \
            -at [list [expr {$cx - $tap / 2.0}] [expr {$y - [spec::get ring width_um] / 2.0}]]
    }
}
