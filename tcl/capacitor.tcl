namespace eval polder {
    variable kit_rules {}
    variable sidewalls {}
}

# a rule value of the kit's KLayout deck by its name (M1.b, Mn.a, V1.c1)
proc polder::kit_rule {name} {
    variable kit_rules
    if {$kit_rules eq {}} {
        set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
        if {![file readable $file]} {
            error "polder: the kit's rule table is missing ($file)"
        }
        set fd [open $file]
        set text [read $fd]
        close $fd
        set kit_rules [dict get [json::json2dict $text] drc_rules]
    }
    set key [string map {. _} $name]
    if {![dict exists $kit_rules $key]} {
        error "polder: the kit's rule table has no $name"
    }
    return [dict get $kit_rules $key]
}

# the sidewall coupling of Magic's extraction rules for a layer: C per um of facing edge is
# a / (s + b) aF at a spacing of s um
proc polder::sidewall {layer} {
    variable sidewalls
    if {$sidewalls eq {}} {
        set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
        if {![file readable $file]} {
            error "polder: the kit's extraction rules are missing ($file)"
        }
        set fd [open $file]
        set text [read $fd]
        close $fd
        # the first style of the file is the nominal one
        foreach line [split $text \n] {
            if {[regexp {^\s*defaultsidewall\s+all\S+\s+(metal[0-9])\s+([-0-9.]+)\s+([-0-9.]+)} $line -> name a b]
                    && ![dict exists $sidewalls $name]} {
                dict set sidewalls $name [list $a $b]
            }
        }
    }
    if {![dict exists $sidewalls $layer]} {
        error "polder: the kit's extraction rules give no sidewall coupling for $layer"
    }
    return [dict get $sidewalls $layer]
}

# finger width and space of a comb layer, at the layer's minimum
proc polder::comb_rules {layer} {
    switch -- $layer {
        metal1 { return [list [kit_rule M1.a] [kit_rule M1.b]] }
        metal2 - metal3 { return [list [kit_rule Mn.a] [kit_rule Mn.b]] }
    }
    error "polder: no comb rules for $layer"
}

# Fingers of a comb of the given width on each layer, as {layer w s count fF-per-um}, with the
# estimate per um of comb height and the part of the height that the spines and end gaps take.
proc polder::comb_plan {width layers spine} {
    set slope 0.0
    set fixed 0.0
    set plan {}
    foreach layer $layers {
        lassign [comb_rules $layer] w s
        set count [expr {int(floor(($width - $w) / ($w + $s) + 1e-9)) + 1}]
        # an odd count puts the first net on both outer fingers
        if {$count % 2 == 0} {
            incr count -1
        }
        if {$count < 3} {
            error "polder: a comb $width um wide holds fewer than three $layer fingers"
        }
        lassign [sidewall $layer] a b
        set per_um [expr {($count - 1) * $a / ($s + $b) / 1000.0}]
        set slope [expr {$slope + $per_um}]
        set fixed [expr {$fixed + $per_um * 2 * ($spine + $s)}]
        lappend plan $layer $w $s $count $per_um
    }
    return [list $plan $slope $fixed]
}

# the least width, in steps of 0.05 um, at which a comb of the given height holds the target
proc polder::comb_width {target_ff height args} {
    set options [dict merge {-spine 0 -layers {metal1 metal2 metal3}} $args]
    set spine [expr {max([kit_rule V1.a] + 2 * [kit_rule V1.c1], [dict get $options -spine])}]
    for {set step 21} {$step < 4000} {incr step} {
        set width [expr {$step * 0.05}]
        if {[catch {comb_plan $width [dict get $options -layers] $spine} plan]} {
            continue
        }
        lassign $plan - slope fixed
        if {$slope * $height - $fixed >= $target_ff} {
            return $width
        }
    }
    error "polder: no comb up to 200 um wide holds $target_ff fF in $height um"
}

# Interdigitated metal capacitor from the lower left corner x0 y0, at most x1 y1. On each layer,
# vertical fingers at the layer's minimum width and space hang alternately from a spine along the
# bottom (the first net, which also takes the outermost fingers) and one along the top, and via
# stacks join the spines of all layers. The width fixes the finger count and the target capacitance
# the height, from the sidewall coupling of the kit's extraction rules. Options: -spine, a spine
# height above the via's own, and -clear, x ranges where a device's head lands on a spine and the
# spines take no via. Returns the drawn box, both spines and the estimate in fF.
proc polder::fingercap {x0 y0 x1 y1 target_ff args} {
    set options [dict merge {-clear {} -spine 0 -layers {metal1 metal2 metal3}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-clear -spine -layers}} {
            error "polder: fingercap option $key is unknown"
        }
    }
    set clear [dict get $options -clear]
    set layers [dict get $options -layers]
    set via [kit_rule V1.a]
    set endcap [kit_rule V1.c1]
    set spine [expr {max($via + 2 * $endcap, [dict get $options -spine])}]
    # Magic draws a via with the enclosure of its cut included
    set drawn [expr {$via + 2 * [kit_rule Vn.c]}]
    set width [expr {$x1 - $x0}]

    lassign [comb_plan $width $layers $spine] plan slope fixed
    set height [expr {($target_ff + $fixed) / $slope}]
    set height [expr {ceil($height / 0.01 - 1e-9) * 0.01}]
    if {$y0 + $height > $y1 + 1e-9} {
        error "polder: a comb of $target_ff fF needs [format %.2f $height] um of height, and [format %.2f [expr {$y1 - $y0}]] um are free"
    }
    set top [expr {$y0 + $height}]

    # spines and fingers
    set estimate 0.0
    foreach {layer w s count per_um} $plan {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $spine}]
        rect $layer $x0 [expr {$top - $spine}] $x1 $top
        set used [expr {$count * $w + ($count - 1) * $s}]
        set left [snap [expr {$x0 + ($width - $used) / 2.0}]]
        for {set i 0} {$i < $count} {incr i} {
            set fx [expr {$left + $i * ($w + $s)}]
            if {$i % 2 == 0} {
                rect $layer $fx $y0 [expr {$fx + $w}] [expr {$top - $spine - $s}]
            } else {
                rect $layer $fx [expr {$y0 + $spine + $s}] [expr {$fx + $w}] $top
            }
        }
        set estimate [expr {$estimate + $per_um * ($height - 2 * ($spine + $s))}]
    }

    # via stacks along both spines
    set pitch [expr {$via + [kit_rule V1.b] + 0.2}]
    set count [expr {int(floor(($width - 2 * $endcap - $via) / $pitch)) + 1}]
    set start [snap [expr {$x0 + ($width - ($count - 1) * $pitch) / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * $pitch}]
        set free 1
        foreach {c0 c1} $clear {
            if {$x + $pitch > $c0 && $x - $pitch < $c1} {
                set free 0
            }
        }
        if {!$free} {
            continue
        }
        foreach y [list [expr {$y0 + $spine / 2.0}] [expr {$top - $spine / 2.0}]] {
            foreach cut {via1 via2} lower {metal1 metal2} upper {metal2 metal3} {
                if {$lower in $layers && $upper in $layers} {
                    rect $cut [expr {$x - $drawn / 2.0}] [expr {$y - $drawn / 2.0}] [expr {$x + $drawn / 2.0}] [expr {$y + $drawn / 2.0}]
                }
            }
        }
    }
    return [dict create box [list $x0 $y0 $x1 $top] estimate_ff $estimate \
        bottom [list $x0 $y0 $x1 [expr {$y0 + $spine}]] top [list $x0 [expr {$top - $spine}] $x1 $top]]
}
