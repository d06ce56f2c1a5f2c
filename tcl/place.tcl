# device sizes from a dict {w W l L nf N} as options of polder::device
proc polder::options {size} {
    set options {}
    dict for {key value} $size {
        lappend options -$key $value
    }
    return $options
}

proc polder::centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# the smallest whole number of sites that holds x
proc polder::sites {x} {
    set site [spec::get site_um]
    return [snap [expr {ceil($x / $site - 1e-9) * $site}]]
}

# devices in a row, left to right from x, each as {name kind size flip space}, where space is
# the gap before the device ({} for gap); flipped devices sit at y_flip and upright ones at y_up.
# Returns a dict of name -> device.
proc polder::row {x gap y_up y_flip devices} {
    set placed {}
    set first 1
    foreach {name kind size flip space} $devices {
        if {!$first} {
            set x [expr {$x + ($space eq {} ? $gap : $space)}]
        }
        set first 0
        set device [device $kind {*}[options $size] -at [list $x [expr {$flip ? $y_flip : $y_up}]] -flip $flip]
        dict set placed $name $device
        set x [lindex [dict get $device box] 2]
    }
    return $placed
}

# a riser from a gate bar, with its via: over the first source column, or over the
# first finger where the gate is long enough to keep it clear of the columns
proc polder::gate_riser {device net} {
    set columns [dict get $device columns]
    lassign [dict get $device gate] - gy0 - gy1
    set x [lindex $columns 0]
    if {[dict get $device l] >= 1.0} {
        set x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    }
    set y [expr {($gy0 + $gy1) / 2.0}]
    via1 $x $y horizontal
    return [list $net $x $y]
}

# a riser from the drain strap, over a drain column
proc polder::drain_riser {device net {column 1}} {
    lassign [dict get $device drain] - y0 - y1
    return [list $net [lindex [dict get $device columns] $column] [expr {($y0 + $y1) / 2.0}]]
}

# a riser from a strap (source or drain) that first runs into the gap on one side of its device
proc polder::side_riser {device strap side gap net} {
    lassign [dict get $device $strap] sx0 sy0 sx1 sy1
    lassign [dict get $device box] bx0 - bx1 -
    set y [expr {($sy0 + $sy1) / 2.0}]
    if {$side eq "left"} {
        set x [expr {$bx0 - $gap / 2.0}]
        wire metal2 0.3 [list $sx0 $y $x $y]
    } else {
        set x [expr {$bx1 + $gap / 2.0}]
        wire metal2 0.3 [list $sx1 $y $x $y]
    }
    return [list $net $x $y]
}

# The whole tail current leaves through these drops, so each has a column of vias and a wide
# Metal1, which keep the tail's sources within a fraction of a millivolt of the rail.
proc polder::tail_drops {tail gap y} {
    lassign [dict get $tail source] tx0 ty0 tx1 ty1
    lassign [dict get $tail box] bx0 - bx1 -
    set top [expr {$ty1 - 0.35}]
    foreach strap_x [list $tx0 $tx1] x [list [expr {$bx0 - $gap / 2.0}] [expr {$bx1 + $gap / 2.0}]] {
        rect metal2 [expr {min($x - 0.2, $strap_x)}] $ty0 [expr {max($x + 0.2, $strap_x)}] $top
        via_column $x $ty0 $top
        rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $top
    }
}

# Metal1 from the first source column of a device, away from its gate bar, to y
proc polder::source_drop {device y {column 0}} {
    set x [lindex [dict get $device columns] $column]
    lassign [dict get $device diff] - dy0 - dy1
    if {[dict get $device flip]} {
        wire metal1 0.16 [list $x [expr {$dy1 - 0.2}] $x $y]
    } else {
        wire metal1 0.16 [list $x [expr {$dy0 + 0.2}] $x $y]
    }
}
