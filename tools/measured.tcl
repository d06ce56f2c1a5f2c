namespace eval measured {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corners in the order of the specification, others after them by name
    variable corner_order {tt ss ss_cold ff sf fs}

    # benches that run only at some corners, to keep the sweep within the time of a CI run
    # The rate searches run at ss_cold alone, where the rule is tightest, because on the
    # resistance-extracted cells each takes several CPU minutes a corner.
    variable bench_corners {
        rate_cmlbuf_x1 {ss_cold}
        hardened_cmlbuf_x1 {ss_cold}
        hardened_cmllat_x1 {ss_cold}
        step_cmlbuf_x1 {ss_cold}
        step_cmllat_x1 {ss_cold}
    }

    # A plain decimal number, so that nan, inf, hexadecimal and trailing text are all refused.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # what the view writers know of each cell
    # The benches time differential edges, named by the input pair (rise when A rises and A_N falls).
    # A complement output rises on the falling edge, whichever input pin of the pair the arc starts at.
    # An arc's figures are PREFIX_rise_ps and PREFIX_fall_ps, with _fo1 before _ps for a fanout of one.
    variable cells {
        cmlbuf_x1 {
            title "CML buffer"
            inputs {A A_N}
            outputs {Y Y_N}
            inouts {VBN VDD VSS}
            assign {Y A Y_N !A}
            arcs {A Y A Y_N A_N Y A_N Y_N}
            complements {Y_N}
            fanouts {1 4}
            driver cmlbuf_x1
            load cmlbuf_x1
            swing {dc_cmlbuf_x1 swing_mv}
            vgs_off {dc_cmlbuf_x1 vgs_off_mv}
            speed speed_cmlbuf_x1
            rate {rate_cmlbuf_x1 rate_gbps}
            hardened_rate {hardened_cmlbuf_x1 hardened_gbps}
        }
        cmllat_x1 {
            title "CML latch"
            inputs {D D_N CK CK_N}
            outputs {Q Q_N}
            inouts {VBN VDD VSS}
            latch {Q D CK}
            assign {Q_N !Q}
            arcs {D Q D Q_N D_N Q D_N Q_N}
            arc_prefix track
            clock_arcs {CK Q CK Q_N}
            clock_prefix clk_q
            complements {Q_N}
            fanouts {4}
            driver cmlbuf_x1
            load cmlbuf_x1
            swing {dc_cmllat_x1 swing_mv}
            vgs_off {dc_cmllat_x1 vgs_off_mv}
            speed speed_cmllat_x1
            toggle {speed_cmllat_x1 toggle_ghz}
            hardened_toggle {hardened_cmllat_x1 hardened_ghz}
        }
    }

    proc cell {name} {
        variable cells
        if {![dict exists $cells $name]} {
            error "no view description of $name; there is one of [join [dict keys $cells] {, }]"
        }
        dict get $cells $name
    }

    # whether a bench runs at a corner
    proc runs_at {bench corner} {
        variable bench_corners
        expr {![dict exists $bench_corners $bench] || $corner in [dict get $bench_corners $bench]}
    }

    proc is_number {text} {
        variable number
        regexp $number $text
    }

    # rows of one measured table, each {bench figure value unit}
    proc read_table {path} {
        set fd [open $path]
        set lines [split [read $fd] \n]
        close $fd

        if {[string trimright [lindex $lines 0] \r] ne "bench,figure,value,unit"} {
            error "$path: the first line must be bench,figure,value,unit"
        }
        set rows {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set line [string trimright $line \r]
            if {$line eq ""} {
                continue
            }
            set fields [split $line ,]
            if {[llength $fields] != 4} {
                error "$path line $number: [llength $fields] fields, expected 4 (bench,figure,value,unit)"
            }
            lassign $fields bench figure value unit
            if {$bench eq "" || $figure eq ""} {
                error "$path line $number: no bench or figure"
            }
            if {![is_number $value]} {
                error "$path line $number: $bench $figure is not a number: '$value'"
            }
            lappend rows [list $bench $figure $value $unit]
        }
        if {[llength $rows] == 0} {
            error "$path: no figures"
        }
        return $rows
    }

    # the one value of a figure
    proc value {rows bench figure} {
        set found {}
        foreach row $rows {
            if {[lindex $row 0] eq $bench && [lindex $row 1] eq $figure} {
                lappend found [lindex $row 2]
            }
        }
        if {[llength $found] == 0} {
            error "no $bench $figure in the measured table"
        }
        if {[llength $found] > 1} {
            error "$bench $figure appears [llength $found] times in the measured table"
        }
        return [lindex $found 0]
    }

    # tables of a folder, as a dictionary from corner to rows
    proc read_folder {folder} {
        set paths [glob -nocomplain -directory $folder *.csv]
        if {[llength $paths] == 0} {
            error "no measured table in $folder (run tools/measure.tcl first)"
        }
        set tables {}
        foreach path $paths {
            dict set tables [file rootname [file tail $path]] [read_table $path]
        }
        set ordered {}
        foreach corner [sort_corners [dict keys $tables]] {
            dict set ordered $corner [dict get $tables $corner]
        }
        return $ordered
    }

    proc sort_corners {corners} {
        variable corner_order
        set known {}
        foreach corner $corner_order {
            if {$corner in $corners} {
                lappend known $corner
            }
        }
        set other {}
        foreach corner $corners {
            if {$corner ni $corner_order} {
                lappend other $corner
            }
        }
        concat $known [lsort $other]
    }

    # the greatest value of a figure over some corners
    proc worst {tables corners bench figure} {
        set greatest {}
        foreach corner $corners {
            if {![dict exists $tables $corner]} {
                error "no measured table at $corner"
            }
            set value [value [dict get $tables $corner] $bench $figure]
            if {$greatest eq "" || $value > $greatest} {
                set greatest $value
            }
        }
        if {$greatest eq ""} {
            error "no corner given for $bench $figure"
        }
        return $greatest
    }

    # measured figure of an output edge
    proc arc_figure {facts output edge fanout {prefix {}}} {
        if {$output in [dict get $facts complements]} {
            set edge [dict get {rise fall fall rise} $edge]
        }
        if {$prefix ne ""} {
            set edge ${prefix}_$edge
        }
        if {$fanout == 1} {
            return ${edge}_fo1_ps
        }
        return ${edge}_ps
    }

    # arcs of a cell, each {from to prefix edge}, where edge is the clock edge that starts a clock arc
    proc arcs {facts} {
        set arcs {}
        set prefix [expr {[dict exists $facts arc_prefix] ? [dict get $facts arc_prefix] : ""}]
        foreach {from to} [dict get $facts arcs] {
            lappend arcs [list $from $to $prefix {}]
        }
        if {[dict exists $facts clock_arcs]} {
            foreach {from to} [dict get $facts clock_arcs] {
                lappend arcs [list $from $to [dict get $facts clock_prefix] rise]
            }
        }
        return $arcs
    }

    # value rounded to a count of significant figures for print, with no exponent
    proc significant {value count} {
        if {![is_number $value] || ![string is integer -strict $count] || $count < 1} {
            error "'$value' to '$count' significant figures"
        }
        if {$value == 0} {
            return 0
        }
        set exponent [expr {int(floor(log10(abs($value))))}]
        # a value that rounds up to the next power of ten, such as 99.96, loses a digit
        if {abs([to_digits $value [expr {$count - 1 - $exponent}]]) >= 10.0 ** ($exponent + 1)} {
            incr exponent
        }
        to_digits $value [expr {$count - 1 - $exponent}]
    }

    # value rounded to a number of decimals, or to tens, hundreds and so on where it is negative
    proc to_digits {value digits} {
        if {$digits >= 0} {
            return [round $value $digits]
        }
        set scale [expr {10 ** (-$digits)}]
        round [expr {$scale * round($value / $scale)}] 0
    }

    # value rounded for print, never as -0
    proc round {value digits} {
        set text [format %.${digits}f $value]
        if {[regexp {^-0(\.0*)?$} $text]} {
            set text [string range $text 1 end]
        }
        return $text
    }

    # the run record that tools/measure.tcl leaves beside the tables
    proc read_run {folder} {
        set path [file join $folder run.txt]
        if {![file readable $path]} {
            error "no run record $path (run tools/measure.tcl first)"
        }
        set fd [open $path]
        set lines [split [string trim [read $fd]] \n]
        close $fd
        set version [lindex $lines 0]
        set commands [lrange $lines 1 end]
        if {![string match "signoff *" $version] || [llength $commands] == 0} {
            error "$path: the first line must be signoff's version and the rest its commands"
        }
        dict create version $version commands $commands
    }
}
