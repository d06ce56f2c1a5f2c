namespace eval rules_test {
    variable scratch [file join $::root build tests rules]
    variable template [file join $::root spec template.json]
    file mkdir $scratch

    proc fresh {name} {
        load $name
        select top cell
        catch {delete}
        erase *
        select clear
    }

    proc write {name} {
        variable scratch
        set gds [file join $scratch $name.gds]
        file delete $gds
        gds write $gds
        return $gds
    }

    # the deck's exit status, last line and whole output
    proc deck {gds args} {
        variable scratch
        variable template
        set klayout klayout
        if {[info exists ::env(KLAYOUT)] && $::env(KLAYOUT) ne ""} {
            set klayout $::env(KLAYOUT)
        }
        set command [list $klayout -b -r [file join $::root rules polder.drc] -rd input=$gds \
            -rd template=$template -rd report=[file join $scratch [file rootname [file tail $gds]].lyrdb]]
        foreach {key value} $args {
            lappend command -rd $key=$value
        }
        set code 0
        if {[catch {exec {*}$command 2>@1} output options]} {
            set code [lindex [dict get $options -errorcode] end]
            regsub {\nchild process exited abnormally$} $output {} output
        }
        set lines [split [string trim $output] \n]
        return [list $code [lindex $lines end] $output]
    }

    proc verdict {gds args} {
        return [lrange [deck $gds {*}$args] 0 1]
    }

    # an NMOS in a closed ptap ring and a PMOS in a closed ntap ring
    proc guarded {name} {
        fresh $name
        polder::device sg13_lv_nmos -w 2.0 -nf 2 -at {1.5 1.5}
        polder::ring ptap 0.5 0.5 4.0 5.0
        polder::device sg13_lv_pmos -w 2.0 -nf 2 -at {6.5 1.5}
        polder::ring ntap 5.5 0.5 9.0 5.0
    }

    # two n+ diffusions of 1 um by 1 um, each contacted under its own Metal1, gap um apart
    proc diffusions {name gap {labels {}}} {
        fresh $name
        foreach x [list 0 [expr {1.0 + $gap}]] label $labels {
            polder::rect ndiff $x 0 [expr {$x + 1.0}] 1.0
            polder::rect ndc [expr {$x + 0.07}] 0.07 [expr {$x + 0.93}] 0.93
            polder::rect metal1 [expr {$x + 0.07}] 0.07 [expr {$x + 0.93}] 0.93
            if {$label ne {}} {
                polder::mark $label metal1 [expr {$x + 0.5}] 0.5
            }
        }
    }

    # rails, a VBN track unless told otherwise and one input pair, in a cell ten sites wide
    proc template_cell {name {vbn vbn}} {
        fresh $name
        set width [expr {10 * [polder::spec::get site_um]}]
        polder::rails $width $vbn
        polder::pin A 4 10.08 input
        polder::pin A_N 5 10.08 input
        property FIXED_BBOX "0 0 $width [polder::spec::height]"
        return $width
    }

    ::test rules-ring-closed {gates inside closed, contacted ptap and ntap rings pass} -body {
        guarded polder_rules_closed
        verdict [write polder_rules_closed] rules ring guard full
    } -result {0 {polder.drc PASS: polder_rules_closed}}

    ::test rules-ring-open {a ptap ring with one side missing leaves its NMOS gates outside} -body {
        guarded polder_rules_open
        polder::area 0.3 0.7 0.7 4.8
        erase *
        verdict [write polder_rules_open] rules ring guard full
    } -result {1 {polder.drc FAIL: polder_rules_open: ring.nmos (2)}}

    ::test rules-ring-contacts {a closed ring without contacts along two sides fails} -body {
        guarded polder_rules_sparse
        polder::area 0.7 4.8 4.2 5.2
        erase psc
        paint psd
        polder::area 3.8 0.7 4.2 4.8
        erase psc
        paint psd
        lassign [deck [write polder_rules_sparse] rules ring guard full] code last output
        list $code $last [regexp {ptap ring contacts (\d+\.\d+) um apart} $output]
    } -result {1 {polder.drc FAIL: polder_rules_sparse: ring.nmos (3)} 1}

    ::test rules-control-markers {on a guard none cell the ring markers are the control and pass} -body {
        guarded polder_rules_control
        polder::area 0.3 0.7 0.7 4.8
        erase *
        polder::area 5.3 0.7 5.7 4.8
        erase *
        verdict [write polder_rules_control] rules ring guard none
    } -result {0 {polder.drc PASS: polder_rules_control}}

    ::test rules-control-silent {on a ring-less cell with no marker the negative control fails} -body {
        fresh polder_rules_silent
        polder::device ptap1 -w 1.0 -l 0.3 -at {0 0}
        verdict [write polder_rules_silent] rules ring guard none
    } -result {1 {polder.drc FAIL: polder_rules_silent: negative control saw no marker}}

    ::test rules-nplus-limit {n+ on different nets exactly the limit apart passes} -body {
        diffusions polder_rules_nplus_limit [polder::spec::get hardening nplus_space_um]
        verdict [write polder_rules_nplus_limit] rules nplus guard full
    } -result {0 {polder.drc PASS: polder_rules_nplus_limit}}

    ::test rules-nplus-under {n+ on different nets 0.01 um under the limit fails} -body {
        diffusions polder_rules_nplus_under [expr {[polder::spec::get hardening nplus_space_um] - 0.01}]
        lassign [deck [write polder_rules_nplus_under] rules nplus guard full] code last output
        list $code $last [regexp {n\+ of .* 0\.990 um apart \(limit 1\.000 um\)} $output]
    } -result {1 {polder.drc FAIL: polder_rules_nplus_under: nplus.space (1)} 1}

    ::test rules-nplus-same-net {n+ of one net closer than the limit passes} -body {
        diffusions polder_rules_nplus_same 0.5
        polder::rect metal1 0.5 0.3 2.0 0.7
        verdict [write polder_rules_nplus_same] rules nplus guard full
    } -result {0 {polder.drc PASS: polder_rules_nplus_same}}

    ::test rules-storage-limit {storage nodes exactly the limit apart pass, and the distance is printed} -body {
        diffusions polder_rules_storage_limit [polder::spec::get hardening storage_distance_um] {s s_n}
        lassign [deck [write polder_rules_storage_limit] rules storage guard full] code last output
        list $code $last [regexp {storage.distance: 0 markers \(s to s_n 2\.000 um} $output]
    } -result {0 {polder.drc PASS: polder_rules_storage_limit} 1}

    ::test rules-storage-under {storage nodes 0.01 um under the limit fail} -body {
        diffusions polder_rules_storage_under [expr {[polder::spec::get hardening storage_distance_um] - 0.01}] {s s_n}
        lassign [deck [write polder_rules_storage_under] rules storage guard full] code last output
        list $code $last [regexp {s to s_n 1\.990 um} $output]
    } -result {1 {polder.drc FAIL: polder_rules_storage_under: storage.distance (1)} 1}

    ::test rules-storage-labels {storage labels given as a parameter are found, and without them the rule passes} -body {
        diffusions polder_rules_storage_named 1.5 {dq_n dq}
        set gds [write polder_rules_storage_named]
        lassign [deck $gds rules storage guard full] code last output
        lassign [deck $gds rules storage guard full storage dq_n,dq] named_code named_last
        list $code [regexp {no s or s_n label, so no storage nodes} $output] $named_code $named_last
    } -result {0 1 1 {polder.drc FAIL: polder_rules_storage_named: storage.distance (1)}}

    ::test rules-template-good {a cell drawn by the template's procedures passes the template rules} -body {
        template_cell polder_rules_template
        verdict [write polder_rules_template] rules template guard full
    } -result {0 {polder.drc PASS: polder_rules_template}}

    ::test rules-vbn-rail {a VBN track on the VSS rail fails} -body {
        set width [template_cell polder_rules_vbn_rail no_vbn]
        polder::terminal VBN metal2 0 0.24 $width 0.6
        lassign [deck [write polder_rules_vbn_rail] rules template guard full] code last output
        list $code $last [regexp {VBN track on or over the VSS rail} $output]
    } -result {1 {polder.drc FAIL: polder_rules_vbn_rail: template.vbn (2)} 1}

    ::test rules-metal3-halo {Metal3 whose edge is the halo from a pin's track passes} -body {
        template_cell polder_rules_metal3_halo
        set x [expr {[polder::track 5] + [polder::spec::get pin metal3_halo_um]}]
        polder::rect metal3 $x 5.0 [expr {$x + 2.0}] 7.0
        verdict [write polder_rules_metal3_halo] rules template guard full
    } -result {0 {polder.drc PASS: polder_rules_metal3_halo}}

    ::test rules-metal3-inside {Metal3 0.005 um inside the halo of a pin's track fails} -body {
        template_cell polder_rules_metal3_inside
        set x [expr {[polder::track 5] + [polder::spec::get pin metal3_halo_um] - 0.005}]
        polder::rect metal3 $x 5.0 [expr {$x + 2.0}] 7.0
        lassign [deck [write polder_rules_metal3_inside] rules template guard full] code last output
        list $code $last [regexp {Metal3 at .* is within 0\.720 um of pin A_N's track} $output]
    } -result {1 {polder.drc FAIL: polder_rules_metal3_inside: template.metal3 (1)} 1}

    ::test rules-missing-gds {a missing GDS fails} -body {
        verdict [file join $rules_test::scratch no_such.gds] guard full
    } -match glob -result {1 {polder.drc FAIL: input * is missing}}

    ::test rules-garbled-gds {a garbled or truncated GDS fails} -body {
        set garbled [file join $rules_test::scratch garbled.gds]
        set fd [open $garbled w]
        puts $fd "not a stream file"
        close $fd
        set truncated [file join $rules_test::scratch truncated.gds]
        guarded polder_rules_whole
        set fd [open [write polder_rules_whole] rb]
        set head [read $fd 600]
        close $fd
        set fd [open $truncated wb]
        puts -nonewline $fd $head
        close $fd
        list [verdict $garbled guard full] [verdict $truncated guard full]
    } -match glob -result {{1 {polder.drc FAIL: input * is not a readable layout*}} {1 {polder.drc FAIL: input * is not a readable layout*}}}

    ::test rules-template-key {a template without the n+ spacing fails} -body {
        set fd [open $rules_test::template]
        set text [read $fd]
        close $fd
        set broken [file join $rules_test::scratch template_no_nplus.json]
        set fd [open $broken w]
        puts -nonewline $fd [string map {nplus_space_um nplus_space} $text]
        close $fd
        set rules_test::template $broken
        guarded polder_rules_key
        set result [verdict [write polder_rules_key] guard full]
        set rules_test::template [file join $::root spec template.json]
        set result
    } -match glob -result {1 {polder.drc FAIL: template * has no hardening.nplus_space_um}}
}
