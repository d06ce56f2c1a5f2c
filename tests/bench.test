namespace eval bench_test {
    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests bench]
    variable defaults {
        output_drop 0.1 gain_y 1.0 gain_y_n 1.0 vgs_on_a 0.7 vgs_on_a_n 0.7
        vbn_ratio 0.5 startup_scale 1 startup_from 0 startup_until 0 startup_stuck 0
        latch_drop 0.3 swing_q 0.8 swing_q_n 0.8 swing_fast 0.3 toggle_limit 1e12 track_keep 1
        hold_keep 1 follows_clock 0 vgs_on_ck 0.7 vgs_on_ck_n 0.7 vgs_on_d 0.7 vgs_on_d_n 0.7 vgs_on_q 0.7
        vgs_on_q_n 0.7
    }
    variable latch {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp bench_cells_cmllat.sp}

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

    # values to 0.1 unless another format is given, an empty list when absent
    proc figure {run name {format %.1f}} {
        set values {}
        foreach line [split [lindex $run 1] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]
                    && $key eq $name && [string is double -strict $value]} {
                lappend values [format $format $value]
            }
        }
        return $values
    }

    # clock frequencies of the toggle search in MHz, in the order tried
    proc searched {run} {
        set frequencies {}
        foreach {-> megahertz} [regexp -all -inline -line {^search at (\S+) MHz:} [lindex $run 1]] {
            lappend frequencies [format %.0f $megahertz]
        }
        return $frequencies
    }

    # highest step of a search that never failed in MHz, empty when it failed
    proc every_step {run} {
        set pattern {^note: the divider divided at every step,? up to (\S+) MHz\s*$}
        if {[regexp -line $pattern [lindex $run 1] -> megahertz]} {
            return [format %.0f $megahertz]
        }
        return {}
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

    # Each ramp starts from the unpowered state (ngspice solves the first point at VDD = 0 V), so a
    # bias that keeps its level only from a powered state fails both ramps.
    ::test bench-startup-from-zero {a cmlbias that comes up only from a powered state counts two errors} -body {
        set run [run startup_from_zero bias {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {startup_stuck 1}]
        list [figure $run tail_ua] [figure $run startup_errors]
    } -result {{600.0 600.0} 2.0}

    # The tail copies stand in for the drawn tail, so they must have its size.
    proc tail_size {cell} {
        set fd [open [file join $::root cells $cell.cdl]]
        set schematic [read $fd]
        close $fd
        if {![regexp -line {^XM\S* tail VBN VSS VSS sg13_lv_nmos (.*)$} $schematic -> drawn]} {
            error "cells/$cell.cdl has no tail device"
        }
        lrange [regexp -all -inline {(?:w|l|ng)=\S+} $drawn] 0 2
    }

    ::test bench-bias-tail-copy {each tail copy of the bias and total-dose benches has the width, length and fingers of its cell's tail} -body {
        set wrong {}
        set count 0
        foreach {file cell} {bias.sp cmlbuf_x1 tid/static_cmlbuf_x1.sp cmlbuf_x1 tid/static_cmllat_x1.sp cmllat_x1} {
            set fd [open [file join $::root benches $file]]
            set bench [read $fd]
            close $fd
            set size [tail_size $cell]
            foreach {line parameters} [regexp -all -line -inline {^XMT\S* \S+ \S+ 0 0 sg13_lv_nmos (.*)$} $bench] {
                incr count
                if {[lrange [regexp -all -inline {(?:w|l|ng)=\S+} $parameters] 0 2] ne $size} {
                    lappend wrong "$file: $line"
                }
            }
        }
        list $count [tail_size cmlbuf_x1] [tail_size cmllat_x1] $wrong
    } -result {4 {w=112u l=1u ng=14} {w=112u l=1u ng=14} {}}

    # latch off-side VGS
    # Every drive swings 800 mV, so with the default VGS_on of 700 mV every pair's VGS_off is -100 mV,
    # and each case raises one pair. CK is high in states 1 and 4, D in states 1, 2 and 6, and Q in
    # states 1 to 3.
    proc vgs_off {run} {
        set values {}
        foreach name {vgs_off_mv vgs_off_clock_mv vgs_off_sample_mv vgs_off_hold_mv vgs_off_load_mv} {
            lappend values [figure $run $name]
        }
        return $values
    }

    ::test bench-latch-vgs-off-clock {vgs_off_mv is the clock pair's 30 mV with CK high, the pair's own worst as well} -body {
        variable latch
        vgs_off [run latch_vgs_off_clock dc_cmllat_x1 $latch {vgs_on_ck 0.83}]
    } -result {30.0 30.0 -100.0 -100.0 -100.0}

    ::test bench-latch-vgs-off-sample {vgs_off_mv is the sample pair's 40 mV with D low, the pair's own worst as well} -body {
        variable latch
        vgs_off [run latch_vgs_off_sample dc_cmllat_x1 $latch {vgs_on_d_n 0.84}]
    } -result {40.0 -100.0 40.0 -100.0 -100.0}

    ::test bench-latch-vgs-off-hold-early {vgs_off_mv is the hold pair's 50 mV of states 1 to 3 over its -50 mV of states 4 to 6} -body {
        variable latch
        vgs_off [run latch_vgs_off_hold_early dc_cmllat_x1 $latch {vgs_on_q 0.85 vgs_on_q_n 0.75}]
    } -result {50.0 -100.0 -100.0 50.0 -100.0}

    ::test bench-latch-vgs-off-hold-late {vgs_off_mv is the hold pair's 50 mV of states 4 to 6 over its -50 mV of states 1 to 3} -body {
        variable latch
        vgs_off [run latch_vgs_off_hold_late dc_cmllat_x1 $latch {vgs_on_q 0.75 vgs_on_q_n 0.85}]
    } -result {50.0 -100.0 -100.0 50.0 -100.0}

    ::test bench-latch-vgs-off-load {vgs_off_mv is the load's 60 mV with Q low, the load's own worst as well} -body {
        variable latch
        vgs_off [run latch_vgs_off_load dc_cmllat_x1 $latch {vgs_on_a_n 0.86}]
    } -result {60.0 -100.0 -100.0 -100.0 60.0}

    # latch output swing
    # The outputs are high at 0.9 V unless a case sets latch_drop.
    ::test bench-latch-swing-q {swing_mv is the swing of Q when Q swings 550 mV and Q_N 800 mV} -body {
        variable latch
        figure [run latch_swing_q dc_cmllat_x1 $latch {swing_q 0.55}] swing_mv
    } -result 550.0

    ::test bench-latch-swing-q-n {swing_mv is the swing of Q_N when Q_N swings 550 mV and Q 800 mV} -body {
        variable latch
        figure [run latch_swing_q_n dc_cmllat_x1 $latch {swing_q_n 0.55}] swing_mv
    } -result 550.0

    # The figure needs the lowest high level and the highest low level over all six states. A loss in
    # hold shows in the later states of each level and a loss in track only in the first.
    ::test bench-latch-swing-hold-loss {swing_mv is 400 mV for a latch that swings 800 mV in track and loses half of it in hold} -body {
        variable latch
        figure [run latch_swing_hold_loss dc_cmllat_x1 $latch {hold_keep 0.5}] swing_mv
    } -result 400.0

    ::test bench-latch-swing-track-loss {swing_mv is 400 mV for a latch that swings 400 mV in track and 800 mV in hold} -body {
        variable latch
        figure [run latch_swing_track_loss dc_cmllat_x1 $latch {track_keep 0.5}] swing_mv
    } -result 400.0

    # At tt the outputs of the real latch are high at 1.03 V.
    ::test bench-latch-swing-high-level {swing_mv is 800 mV for outputs high at 1.1 V} -body {
        variable latch
        figure [run latch_swing_high_level dc_cmllat_x1 $latch {latch_drop 0.1}] swing_mv
    } -result 800.0

    # toggle search
    # The search halves the logarithm of the band from 100 to 800 MHz seven times. The stand-in
    # swings 800 mV up to toggle_limit and 300 mV above it. It reads a phase some 10 ps short, so each
    # toggle_limit lies above the step it must pass by more than 10 ps of half a period.
    ::test bench-toggle-step {toggle_ghz is 0.344 for a latch that toggles up to 349 MHz, after seven steps} -body {
        variable latch
        set run [run toggle_step speed_cmllat_x1 $latch {toggle_limit 349e6}]
        list [figure $run toggle_ghz %.3f] [searched $run] [every_step $run]
    } -result {0.344 {283 476 367 322 344 355 349} {}}

    ::test bench-toggle-next-step {toggle_ghz is 0.338 for a latch that toggles up to 343 MHz, its last step} -body {
        variable latch
        set run [run toggle_next_step speed_cmllat_x1 $latch {toggle_limit 343e6}]
        list [figure $run toggle_ghz %.3f] [searched $run] [every_step $run]
    } -result {0.338 {283 476 367 322 344 333 338} {}}

    ::test bench-toggle-every-step {a latch that always toggles gives 0.787 and the note that every step divided} -body {
        variable latch
        set run [run toggle_every_step speed_cmllat_x1 $latch {}]
        list [figure $run toggle_ghz %.3f] [searched $run] [every_step $run]
    } -result {0.787 {283 476 617 703 750 774 787} 787}

    ::test bench-toggle-none {a latch that toggles only up to 45 MHz fails every step and prints no toggle_ghz} -body {
        variable latch
        set run [run toggle_none speed_cmllat_x1 $latch {toggle_limit 45e6}]
        list [figure $run toggle_ghz] [searched $run] [every_step $run]
    } -result {{} {283 168 130 114 107 103 102} {}}

    # Q follows CK, so the divider's output toggles at the clock rate.
    ::test bench-toggle-follows-clock {a latch that follows its clock fails every step and prints no toggle_ghz} -body {
        variable latch
        set run [run toggle_follows_clock speed_cmllat_x1 $latch {follows_clock 1}]
        list [figure $run toggle_ghz] [searched $run] [every_step $run]
    } -result {{} {283 168 130 114 107 103 102} {}}

    # missing cell
    ::test bench-missing-dc {dc_cmlbuf_x1 without a cmlbuf_x1 is refused by ngspice and prints no figure} -body {
        set run [run missing_dc dc_cmlbuf_x1 {bench_cells_cmlbias.sp} {}]
        list [unknown_cell $run cmlbuf_x1] [figure $run vgs_off_mv] [figure $run swing_mv]
    } -result {1 {} {}}

    ::test bench-missing-bias {bias without a cmlbuf_x1 is refused by ngspice and prints no figure} -body {
        set run [run missing_bias bias {bench_cells_cmlbias.sp} {}]
        list [unknown_cell $run cmlbuf_x1] [figure $run tail_ua] [figure $run startup_errors]
    } -result {1 {} {}}

    ::test bench-missing-latch-dc {dc_cmllat_x1 without a cmllat_x1 is refused by ngspice and prints no figure} -body {
        set run [run missing_latch_dc dc_cmllat_x1 {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {}]
        set figures {}
        foreach name {vgs_off_mv swing_mv vgs_off_clock_mv vgs_off_sample_mv vgs_off_hold_mv vgs_off_load_mv} {
            lappend figures {*}[figure $run $name]
        }
        list [unknown_cell $run cmllat_x1] $figures
    } -result {1 {}}

    ::test bench-missing-latch-speed {speed_cmllat_x1 without a cmllat_x1 is refused by ngspice and prints no figure} -body {
        set run [run missing_latch_speed speed_cmllat_x1 {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp} {}]
        set figures {}
        foreach name {toggle_ghz delay_ps clk_q_ps current_ua} {
            lappend figures {*}[figure $run $name]
        }
        list [unknown_cell $run cmllat_x1] $figures [searched $run]
    } -result {1 {} {}}
}
