namespace eval bench_test {
    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests bench]
    variable defaults {
        output_drop 0.1 gain_y 1.0 gain_y_n 1.0 vgs_on_a 0.7 vgs_on_a_n 0.7
        vbn_ratio 0.5 startup_scale 1 startup_from 0 startup_until 0
    }

    proc run {name bench cells settings} {
        variable cases
        variable scratch
        variable defaults

        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir $folder

        # bench as committed
        set fd [open [file join $::root benches $bench.sp]]
        set lines [split [read $fd] \n]
        close $fd

        # deck
        # The first line of a deck is its title, so the parameters and includes follow it.
        set deck [list [lindex $lines 0] {.param vdd=1.2}]
        set parameters {}
        dict for {key value} [dict merge $defaults $settings] {
            lappend parameters $key=$value
        }
        lappend deck ".param [join $parameters]"
        foreach file $cells {
            lappend deck ".include [file join $cases $file]"
        }
        lappend deck {*}[lrange $lines 1 end]
        set fd [open [file join $folder deck.sp] w]
        puts $fd [join $deck \n]
        close $fd

        # one thread
        set fd [open [file join $folder .spiceinit] w]
        puts $fd {set num_threads=1}
        close $fd

        # ngspice in the scratch folder
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b deck.sp 2>@1} output]
        } finally {
            cd $here
        }
        set fd [open [file join $folder run.log] w]
        puts $fd $output
        close $fd
        return [list $status $output]
    }

    # values to 0.1, an empty list when absent
    proc figure {run name} {
        set values {}
        foreach line [split [lindex $run 1] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]
                    && $key eq $name && [string is double -strict $value]} {
                lappend values [format %.1f $value]
            }
        }
        return $values
    }

    # ngspice's error for an undefined cell
    proc unknown_cell {run cell} {
        regexp -line -nocase "^Error: unknown subckt: .* $cell\\s*\$" [lindex $run 1]
    }

    # off-side VGS
    # With gains of 1.1, the device under test sees 880 mV at its inputs and the load 968 mV, so VGS_off is highest at the device under test.
    ::test bench-vgs-off-state-a {vgs_off_mv is the device under test's off side with A high, where VGS_off is highest} -body {
        set run [run vgs_off_state_a dc_cmlbuf_x1 {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            gain_y 1.1 gain_y_n 1.1 vgs_on_a 0.9 vgs_on_a_n 0.85
        }]
        figure $run vgs_off_mv
    } -result 20.0

    ::test bench-vgs-off-state-a-n {vgs_off_mv is the device under test's off side with A_N high, where VGS_off is highest} -body {
        set run [run vgs_off_state_a_n dc_cmlbuf_x1 {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            gain_y 1.1 gain_y_n 1.1 vgs_on_a 0.85 vgs_on_a_n 0.9
        }]
        figure $run vgs_off_mv
    } -result 20.0

    ::test bench-vgs-off-load {vgs_off_mv is the load's off side when the load has the higher VGS_off} -body {
        set run [run vgs_off_load dc_cmlbuf_x1 {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            gain_y 0.9 gain_y_n 0.9 vgs_on_a 0.7 vgs_on_a_n 0.65
        }]
        figure $run vgs_off_mv
    } -result 52.0

    # output swing
    ::test bench-swing-y {swing_mv is the swing of Y when Y swings 200 mV and Y_N 450 mV} -body {
        set run [run swing_y dc_cmlbuf_x1 {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            gain_y 0.5 gain_y_n 0.75
        }]
        figure $run swing_mv
    } -result 200.0

    ::test bench-swing-y-n {swing_mv is the swing of Y_N when Y_N swings 200 mV and Y 450 mV} -body {
        set run [run swing_y_n dc_cmlbuf_x1 {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            gain_y 0.75 gain_y_n 0.5
        }]
        figure $run swing_mv
    } -result 200.0

    # start-up
    # VBN follows VDD up each ramp, so it is far off its settled value until the ramp ends.
    ::test bench-startup-within {VBN 9% below and 9% above its operating point at the end of both ramps counts no error} -body {
        set errors {}
        foreach scale {0.91 1.09} {
            set run [run startup_within_$scale bias {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} [list \
                startup_scale $scale startup_until 1]]
            lappend errors [figure $run startup_errors]
        }
        set errors
    } -result {0.0 0.0}

    ::test bench-startup-low {VBN 11% below its operating point at the end of both ramps counts two errors} -body {
        set run [run startup_low bias {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            startup_scale 0.89 startup_until 1
        }]
        figure $run startup_errors
    } -result 2.0

    ::test bench-startup-high {VBN 11% above its operating point at the end of both ramps counts two errors} -body {
        set run [run startup_high bias {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            startup_scale 1.11 startup_until 1
        }]
        figure $run startup_errors
    } -result 2.0

    ::test bench-startup-short {VBN 11% low at 2 us and settled later counts one error} -body {
        set run [run startup_short bias {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            startup_scale 0.89 startup_until 10u
        }]
        figure $run startup_errors
    } -result 1.0

    ::test bench-startup-long {VBN settled at 2 us and 11% low from 100 us counts one error} -body {
        set run [run startup_long bias {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {
            startup_scale 0.89 startup_from 100u startup_until 1
        }]
        figure $run startup_errors
    } -result 1.0

    # missing cell
    ::test bench-missing-dc {dc_cmlbuf_x1 without a cmlbuf_x1 is refused by ngspice and prints no figure} -body {
        set run [run missing_dc dc_cmlbuf_x1 {bench_cells_cmlbias.sp} {}]
        list [unknown_cell $run cmlbuf_x1] [figure $run vgs_off_mv] [figure $run swing_mv]
    } -result {1 {} {}}

    ::test bench-missing-bias {bias without a cmlbuf_x1 is refused by ngspice and prints no figure} -body {
        set run [run missing_bias bias {bench_cells_cmlbias.sp} {}]
        list [unknown_cell $run cmlbuf_x1] [figure $run tail_ua] [figure $run startup_errors]
    } -result {1 {} {}}
}
