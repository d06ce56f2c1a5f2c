namespace eval lef_test {
    variable scratch [file join $::root build tests lef]
    file mkdir $scratch

    # a cell ten sites wide with rails, an input pair on tracks 4 and 5 and Metal3 at x0 to x1
    # (one block a pair); writes its GDS and Magic's -hide LEF, and returns their paths
    proc cell {name blocks} {
        variable scratch
        load $name
        select top cell
        catch {delete}
        erase *
        select clear
        set width [expr {10 * [polder::spec::get site_um]}]
        polder::rails $width
        polder::pin A 4 10.08 input
        polder::pin A_N 5 10.08 input
        foreach {x0 x1} $blocks {
            polder::rect metal3 $x0 4.0 $x1 20.0
        }
        property FIXED_BBOX "0 0 $width [polder::spec::height]"
        set gds [file join $scratch $name.gds]
        set lef [file join $scratch $name.lef]
        gds write $gds
        lef write $lef -hide
        return [list $lef $gds]
    }

    proc run {lef gds} {
        set command [list [polder::python] [file join $::root tools lefmetal3.py] $lef $gds \
            [polder::spec::get pin metal3_halo_um]]
        set code 0
        if {[catch {exec {*}$command 2>@1} output options]} {
            set code [lindex [dict get $options -errorcode] end]
            regsub {\nchild process exited abnormally$} $output {} output
        }
        return [list $code [string trim $output]]
    }

    proc metal3 {lef} {
        set fd [open $lef]
        set text [read $fd]
        close $fd
        if {![regexp {LAYER Metal3 ;\n((?:\s*RECT [^\n]*\n)+)} $text -> rects]} {
            return {}
        }
        return [regexp -all -inline {RECT [-0-9. ]+} $rects]
    }

    # the Metal3-free column over tracks 4 and 5, at the template's halo
    proc column {} {
        set halo [polder::spec::get pin metal3_halo_um]
        list [expr {[polder::track 4] - $halo}] [expr {[polder::track 5] + $halo}]
    }

    ::test lef-columns {Metal3 on both sides of the pin columns gives two obstructions with the columns open} -body {
        lassign [column] left right
        lassign [cell polder_lef_split [list 0.2 $left $right 4.6]] lef gds
        set before [metal3 $lef]
        lassign [run $lef $gds] code output
        list [llength $before] $code [metal3 $lef]
    } -result {1 0 {{RECT 0.200 4.000 1.200 20.000 } {RECT 3.120 4.000 4.600 20.000 }}}

    ::test lef-in-column {Metal3 in a pin column fails} -body {
        lassign [column] left right
        lassign [cell polder_lef_column [list 0.2 [expr {$left + 0.05}]]] lef gds
        run $lef $gds
    } -result {1 {lefmetal3: Metal3 lies in a pin column}}

    ::test lef-no-metal3 {a cell without Metal3 keeps its LEF} -body {
        lassign [cell polder_lef_none {}] lef gds
        lassign [run $lef $gds] code output
        list $code $output [metal3 $lef]
    } -match glob -result {0 {lefmetal3: 0 Metal3 obstructions in *} {}}

    ::test lef-missing-block {a LEF without the layout's Metal3 obstruction fails} -body {
        lassign [column] left right
        lassign [cell polder_lef_block [list 0.2 $left]] lef gds
        lassign [cell polder_lef_plain {}] plain -
        run $plain $gds
    } -match glob -result {1 {lefmetal3: * has no Metal3 obstruction for the layout's Metal3}}

    ::test lef-missing-gds {a missing GDS fails} -body {
        lassign [column] left right
        lassign [cell polder_lef_gds [list 0.2 $left]] lef gds
        lassign [run $lef [file join $lef_test::scratch no_such.gds]] code output
        list $code [string match lefmetal3:* $output]
    } -result {1 1}
}
