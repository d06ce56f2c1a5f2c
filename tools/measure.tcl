source [file join [file dirname [file normalize [info script]]] measured.tcl]

namespace eval measure {
    variable root $::measured::root
    variable config signoff/polder.toml
    variable signoff signoff
    variable default_corners {tt ss ss_cold}

    # figures that each bench of a cell prints, with their units
    # A figure listed twice is printed twice (bias gives the tail current with one load and with sixteen).
    variable benches {
        cmlbias {
            bias {tail_ua uA tail_ua uA startup_errors {}}
        }
        cmlbuf_x1 {
            dc_cmlbuf_x1 {vgs_off_mv mV swing_mv mV}
            speed_cmlbuf_x1 {
                delay_ps ps delay_fo1_ps ps rise_ps ps fall_ps ps rise_fo1_ps ps fall_fo1_ps ps
                current_ua uA
            }
            rate_cmlbuf_x1 {rate_gbps Gb/s}
            hardened_cmlbuf_x1 {hardened_gbps Gb/s}
            step_cmlbuf_x1 {estimate_gbps Gb/s eye_estimate_gbps Gb/s}
        }
        cmllat_x1 {
            dc_cmllat_x1 {vgs_off_mv mV swing_mv mV}
            speed_cmllat_x1 {
                delay_ps ps track_rise_ps ps track_fall_ps ps clk_q_ps ps clk_q_rise_ps ps clk_q_fall_ps ps
                current_ua uA toggle_ghz GHz
            }
            hardened_cmllat_x1 {hardened_ghz GHz}
            step_cmllat_x1 {estimate_ghz GHz}
        }
    }

    proc benches_of {cell} {
        variable benches
        if {![dict exists $benches $cell]} {
            error "no benches listed for $cell; there are some for [join [dict keys $benches] {, }]"
        }
        dict get $benches $cell
    }

    # rows {bench figure value unit} of one bench's log, in the order of the list
    # Every listed figure must be printed exactly as often as it is listed, each time as a plain number.
    proc figures {bench expected log} {
        set printed {}
        set wanted {}
        foreach {figure unit} $expected {
            dict set printed $figure {}
            dict incr wanted $figure
        }

        # name = value lines of the listed figures
        foreach line [split $log \n] {
            if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> figure value]} {
                continue
            }
            if {![dict exists $printed $figure]} {
                continue
            }
            set value [string trim $value]
            if {![measured::is_number $value]} {
                error "$bench printed $figure as '$value', which is not a number"
            }
            dict lappend printed $figure $value
        }

        # one row for each listed figure
        set rows {}
        set taken {}
        foreach {figure unit} $expected {
            set values [dict get $printed $figure]
            if {[llength $values] == 0} {
                error "$bench printed no $figure"
            }
            if {[llength $values] != [dict get $wanted $figure]} {
                error "$bench printed $figure [llength $values] times, expected [dict get $wanted $figure]"
            }
            set index [expr {[dict exists $taken $figure] ? [dict get $taken $figure] : 0}]
            dict set taken $figure [expr {$index + 1}]
            lappend rows [list $bench $figure [lindex $values $index] $unit]
        }
        return $rows
    }

    proc csv {rows} {
        set lines [list bench,figure,value,unit]
        foreach row $rows {
            lappend lines [join $row ,]
        }
        return "[join $lines \n]\n"
    }

    proc write_file {path text} {
        set fd [open $path.new w]
        fconfigure $fd -translation lf
        puts -nonewline $fd $text
        close $fd
        file rename -force $path.new $path
    }

    # ngspice runs at a time, one thread each
    proc jobs {} {
        if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0} {
            return $::env(JOBS)
        }
        if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
            return 1
        }
        return $count
    }

    # benches at corners, in one signoff sim, and the log of each run
    # started: a file time before the run, since Magic's Tcl, which runs the tests, has no clock
    proc simulate {benches corners out started} {
        variable root
        variable config
        variable signoff

        set command [list {*}$signoff sim $config {*}$benches --corner [join $corners ,] -j [jobs] --out $out]
        puts "== [join $command]"
        if {[catch {exec {*}$command 2>@1} output]} {
            puts $output
            error "signoff sim of [join $benches {, }] at [join $corners {, }] failed"
        }
        puts $output

        # The log holds every figure at full precision, where signoff's summary has five digits.
        set logs {}
        foreach bench $benches {
            foreach corner $corners {
                if {![regexp -line "^$bench $corner: " $output]} {
                    error "signoff sim $bench at $corner printed no figures"
                }
                set log [file join $root $out spec $bench $corner run.log]
                if {![file readable $log] || [file mtime $log] < $started} {
                    error "signoff sim $bench at $corner left no fresh log at $log"
                }
                set fd [open $log]
                dict set logs $bench $corner [read $fd]
                close $fd
            }
        }
        return $logs
    }

    # the listed benches of the cells at each corner, into build/measured/CELL/CORNER.csv
    # A cell's tables are written only when all its benches gave every figure at every corner, and
    # its folder holds exactly one run, so that no table of an older run is mixed into the views.
    # The record names the cell's benches without the job count and folder, which change no figure.
    proc run {cells corners} {
        variable root
        variable config
        variable signoff

        # one group of benches for each set of corners, each group in one signoff sim
        set groups {}
        foreach cell $cells {
            set folder [file join $root build measured $cell]
            file delete -force $folder
            file mkdir $folder
            foreach bench [dict keys [benches_of $cell]] {
                dict lappend groups [bench_corners $bench $corners] $bench
            }
        }
        set version [string trim [exec {*}$signoff --version]]
        set logs {}
        set number 0
        dict for {group benches} $groups {
            if {[llength $group] == 0} {
                continue
            }
            set out [file join build measured sim[incr number]]
            file mkdir [file join $root $out]
            set started [file mtime [file join $root $out]]
            set logs [dict merge $logs [simulate $benches $group $out $started]]
        }

        foreach cell $cells {
            set folder [file join $root build measured $cell]
            set tables {}
            set commands {}
            foreach corner $corners {
                set rows {}
                dict for {bench expected} [benches_of $cell] {
                    if {[measured::runs_at $bench $corner]} {
                        lappend rows {*}[figures $bench $expected [dict get $logs $bench $corner]]
                    }
                }
                dict set tables $corner [csv $rows]
            }
            dict for {corner text} $tables {
                write_file [file join $folder $corner.csv] $text
            }
            set by_group {}
            foreach bench [dict keys [benches_of $cell]] {
                dict lappend by_group [bench_corners $bench $corners] $bench
            }
            dict for {group benches} $by_group {
                if {[llength $group] > 0} {
                    lappend commands "signoff sim $config [join $benches] --corner [join $group ,]"
                }
            }
            write_file [file join $folder run.txt] "[join [concat [list $version] $commands] \n]\n"
        }
    }

    # the asked corners at which a bench runs
    proc bench_corners {bench corners} {
        set kept {}
        foreach corner $corners {
            if {[measured::runs_at $bench $corner]} {
                lappend kept $corner
            }
        }
        return $kept
    }

    proc main {arguments} {
        variable default_corners
        variable root

        if {[llength $arguments] == 0} {
            puts stderr "usage: tclsh tools/measure.tcl CELL ... (CORNERS=\"tt ss ss_cold\" by default)"
            exit 2
        }
        set corners $default_corners
        if {[info exists ::env(CORNERS)] && [string trim $::env(CORNERS)] ne ""} {
            set corners $::env(CORNERS)
        }
        cd $root
        set started [clock milliseconds]
        if {[catch {run $arguments $corners} problem]} {
            puts stderr "measure: [join $arguments {, }]: $problem"
            exit 1
        }
        puts [format "measure: %s at %s in %.0f s" [join $arguments {, }] [join $corners {, }] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::main $::argv
}
