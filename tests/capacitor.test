namespace eval capacitor_test {
    variable scratch [file join $::root build tests capacitor]
    file mkdir $scratch

    proc fresh {name} {
        load $name
        select top cell
        catch {delete}
        erase *
        select clear
    }

    # the coupling between the nets labelled B and T, in fF, from Magic's extraction of the cell
    proc extracted {name} {
        variable scratch
        set here [pwd]
        cd $scratch
        extract all
        ext2spice cthresh 0
        ext2spice -o [file join $scratch $name.spice]
        cd $here
        set fd [open [file join $scratch $name.spice]]
        set text [read $fd]
        close $fd
        set total 0.0
        foreach line [split $text \n] {
            if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([pf]?)} $line -> a b value unit]
                    && [lsort [list $a $b]] eq {B T}} {
                set scale [dict get {p 1e3 f 1.0 {} 1e15} $unit]
                set total [expr {$total + $value * $scale}]
            }
        }
        return $total
    }

    proc comb {name width target args} {
        fresh $name
        set comb [polder::fingercap 0 0 $width 40 $target {*}$args]
        lassign [dict get $comb bottom] - y0 - y1
        polder::mark B metal1 0.05 [expr {($y0 + $y1) / 2.0}]
        lassign [dict get $comb top] - y0 - y1
        polder::mark T metal1 0.05 [expr {($y0 + $y1) / 2.0}]
        return $comb
    }

    # A 10 um comb has 29 Metal1 fingers (0.16 um at 0.34 um pitch) and 23 on each of Metal2 and
    # Metal3 (0.20 um at 0.41 um). With C = a / (s + b) aF per um of facing edge from the kit's
    # extraction rules (Metal1 28.735 / (0.18 - 0.057), Metal2 40.981 / (0.21 - 0.033), Metal3
    # 37.679 / (0.21 - 0.045)), the comb gives 16.66 fF per um over which its fingers face each other.
    ::test capacitor-hand {the comb of 150 fF matches the hand calculation and Magic's extraction} -body {
        set comb [comb polder_cap_hand 10.0 150]
        lassign [dict get $comb box] - y0 - y1
        set facing_m1 [expr {$y1 - $y0 - 2 * (0.29 + 0.18)}]
        set facing_mn [expr {$y1 - $y0 - 2 * (0.29 + 0.21)}]
        set hand [expr {(28 * 28.735 / 0.123 * $facing_m1 + 22 * 40.981 / 0.177 * $facing_mn
                         + 22 * 37.679 / 0.165 * $facing_mn) / 1000.0}]
        set magic [extracted polder_cap_hand]
        list [expr {abs($hand / 150.0 - 1) < 0.01}] [expr {abs([dict get $comb estimate_ff] / $hand - 1) < 0.001}] \
            [expr {abs($magic / $hand - 1) < 0.05}]
    } -result {1 1 1}

    ::test capacitor-too-tall {a target that needs more height than the box has fails} -body {
        fresh polder_cap_tall
        polder::fingercap 0 0 5.0 5.0 400
    } -returnCodes error -match glob -result {polder: a comb of 400 fF needs * um of height, and 5.00 um are free}

    ::test capacitor-narrow {a comb 0.01 um too narrow for three Metal2 fingers fails} -body {
        fresh polder_cap_narrow
        polder::fingercap 0 0 1.01 20.0 10
    } -returnCodes error -result {polder: a comb 1.01 um wide holds fewer than three metal2 fingers}

    ::test capacitor-three {a comb just wide enough for three fingers on every layer is drawn} -body {
        fresh polder_cap_three
        dict get [polder::fingercap 0 0 1.02 20.0 10] box
    } -match glob -result {0 0 1.02 *}

    ::test capacitor-option {an unknown option fails} -body {
        fresh polder_cap_option
        polder::fingercap 0 0 10.0 20.0 100 -pitch 0.5
    } -returnCodes error -result {polder: fingercap option -pitch is unknown}

    ::test capacitor-clear {no spine via is drawn within a via pitch of a cleared range} -body {
        variable scratch
        comb polder_cap_clear 10.0 100 -clear {3.0 5.0}
        set gds [file join $scratch polder_cap_clear.gds]
        gds write $gds
        set count {import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cells()[0]
xs = [s.shape().bbox().transformed(s.trans()).center().x * layout.dbu for s in top.begin_shapes_rec(layout.layer(19, 0))]
print(len(xs), sum(1 for x in xs if 3.0 - 0.61 < x < 5.0 + 0.61))}
        exec [polder::python] -c $count $gds
    } -match regexp -result {^[1-9][0-9]* 0$}

    ::test capacitor-width {the least width for a target holds it, and 0.05 um less does not} -body {
        set width [polder::comb_width 300 12.0]
        fresh polder_cap_width
        set fits [dict get [polder::fingercap 0 0 $width 12.0 300] estimate_ff]
        fresh polder_cap_narrower
        list [expr {$fits >= 300}] [catch {polder::fingercap 0 0 [expr {$width - 0.05}] 12.0 300}]
    } -result {1 1}
}
