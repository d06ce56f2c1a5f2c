namespace eval hardened_test {
    variable buffer {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp}
    variable latch {bench_cells_cmlbuf.sp bench_cells_cmlbias.sp bench_cells_cmllat.sp}

    # steps of a bisection on the logarithm, for a stand-in that passes up to limit
    # Returns the steps tried, rounded to 0.1, and the highest step that passed, rounded to 1, in the
    # unit of the bounds.
    proc bisection {low high steps limit} {
        set tried {}
        set passed {}
        for {set step 0} {$step < $steps} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            lappend tried [format %.1f $middle]
            if {$middle <= $limit} {
                set low $middle
                set passed [format %.0f $middle]
            } else {
                set high $middle
            }
        }
        list $tried $passed
    }

    # the steps that a search printed, rounded to 0.1
    proc searched {run unit} {
        set steps {}
        foreach {-> value} [regexp -all -inline -line "^search at (\\S+) $unit:" [lindex $run 1]] {
            lappend steps [format %.1f $value]
        }
        return $steps
    }

    # a figure in MHz or Mb/s, rounded to 1, or an empty list
    proc rate {run name} {
        set values {}
        foreach value [bench_test::figure $run $name %.6f] {
            lappend values [format %.0f [expr {1000 * $value}]]
        }
        return $values
    }

    proc held_everywhere {run unit} {
        regexp -line "^note: the rule held at every step up to (\\S+) $unit\\s*\$" [lindex $run 1]
    }

    # divider
    # Every drive swings 800 mV, so with the default VGS_on of 700 mV every pair's VGS_off is -100 mV.
    ::test hardened-divider-every-step {a divider whose pairs are all off holds at every step and gives the highest step} -body {
        variable latch
        set run [bench_test::run hardened_divider_every_step hardened_cmllat_x1 $latch {}]
        list [searched $run MHz] [rate $run hardened_ghz] [held_everywhere $run MHz]
    } -result [list {*}[bisection 20 160 6 1e9] 1]

    # Above toggle_limit the stand-in latch swings 300 mV, which puts its hold pair and the buffer after
    # it at +400 mV.
    ::test hardened-divider-limit {a divider that keeps its swing up to 148 MHz gives the highest step below 148 MHz} -body {
        variable latch
        set run [bench_test::run hardened_divider_limit hardened_cmllat_x1 $latch {toggle_limit 148e6}]
        list [searched $run MHz] [rate $run hardened_ghz] [held_everywhere $run MHz]
    } -result [list {*}[bisection 20 160 6 148] 0]

    ::test hardened-divider-clock-past {a clock pair at +1 mV fails every step and prints no figure} -body {
        variable latch
        set run [bench_test::run hardened_divider_clock_past hardened_cmllat_x1 $latch {vgs_on_ck 0.801}]
        list [searched $run MHz] [rate $run hardened_ghz]
    } -result [list [lindex [bisection 20 160 6 0] 0] {}]

    ::test hardened-divider-clock-within {a clock pair at -1 mV holds at every step} -body {
        variable latch
        set run [bench_test::run hardened_divider_clock_within hardened_cmllat_x1 $latch {vgs_on_ck 0.799}]
        list [rate $run hardened_ghz] [held_everywhere $run MHz]
    } -result [list [lindex [bisection 20 160 6 1e9] 1] 1]

    # The hold pair is at +1 mV only while its Q is high, or only while Q_N is high.
    ::test hardened-divider-hold-q {a hold pair at +1 mV with Q high fails every step} -body {
        variable latch
        rate [bench_test::run hardened_divider_hold_q hardened_cmllat_x1 $latch {vgs_on_q 0.801}] hardened_ghz
    } -result {}

    ::test hardened-divider-hold-q-n {a hold pair at +1 mV with Q_N high fails every step} -body {
        variable latch
        rate [bench_test::run hardened_divider_hold_q_n hardened_cmllat_x1 $latch {vgs_on_q_n 0.801}] hardened_ghz
    } -result {}

    ::test hardened-divider-sample {a sample pair at +1 mV with D_N high fails every step} -body {
        variable latch
        rate [bench_test::run hardened_divider_sample hardened_cmllat_x1 $latch {vgs_on_d_n 0.801}] hardened_ghz
    } -result {}

    # The judged cmlbuf_x1 are the two clock drivers and the buffer after the second latch. The shaping
    # buffer is steered by ideal levels and is not judged.
    ::test hardened-divider-buffer {the clock drivers and the buffer after the second latch at +1 mV fail every step} -body {
        variable latch
        rate [bench_test::run hardened_divider_buffer hardened_cmllat_x1 $latch {vgs_on_a 0.801}] hardened_ghz
    } -result {}

    ::test hardened-divider-not-dividing {a divider that follows its clock fails every step although every pair is off} -body {
        variable latch
        rate [bench_test::run hardened_divider_not_dividing hardened_cmllat_x1 $latch {follows_clock 1}] hardened_ghz
    } -result {}

    ::test hardened-divider-missing {hardened_cmllat_x1 without a cmllat_x1 is refused by ngspice and prints no figure} -body {
        variable buffer
        set run [bench_test::run hardened_divider_missing hardened_cmllat_x1 $buffer {}]
        list [bench_test::unknown_cell $run cmllat_x1] [rate $run hardened_ghz] [searched $run MHz]
    } -result {1 {} {}}

    # chain
    ::test hardened-chain-pattern {the data is a PRBS-7 pattern, 64 ones in 127 bits with a longest run of 7} -body {
        variable buffer
        set run [bench_test::run hardened_chain_pattern hardened_cmlbuf_x1 $buffer {}]
        regexp -line -inline {^pattern: .*$} [lindex $run 1]
    } -result {{pattern: 64 ones in 127 bits and a longest run of 7 bits}}

    ::test hardened-chain-every-step {a chain whose pairs are all off holds at every step and gives the highest step} -body {
        variable buffer
        set run [bench_test::run hardened_chain_every_step hardened_cmlbuf_x1 $buffer {}]
        list [searched $run Mb/s] [rate $run hardened_gbps] [held_everywhere $run Mb/s]
    } -result [list {*}[bisection 35 280 6 1e9] 1]

    ::test hardened-chain-a-past {pairs at +1 mV with A high fail every step and print no figure} -body {
        variable buffer
        set run [bench_test::run hardened_chain_a_past hardened_cmlbuf_x1 $buffer {vgs_on_a 0.801}]
        list [searched $run Mb/s] [rate $run hardened_gbps]
    } -result [list [lindex [bisection 35 280 6 0] 0] {}]

    ::test hardened-chain-a-n-past {pairs at +1 mV with A_N high fail every step} -body {
        variable buffer
        rate [bench_test::run hardened_chain_a_n_past hardened_cmlbuf_x1 $buffer {vgs_on_a_n 0.801}] hardened_gbps
    } -result {}

    ::test hardened-chain-within {pairs at -1 mV hold at every step} -body {
        variable buffer
        set run [bench_test::run hardened_chain_within hardened_cmlbuf_x1 $buffer {vgs_on_a 0.799 vgs_on_a_n 0.799}]
        list [rate $run hardened_gbps] [held_everywhere $run Mb/s]
    } -result [list [lindex [bisection 35 280 6 1e9] 1] 1]

    ::test hardened-chain-missing {hardened_cmlbuf_x1 without a cmlbuf_x1 is refused by ngspice and prints no figure} -body {
        set run [bench_test::run hardened_chain_missing hardened_cmlbuf_x1 {bench_cells_cmlbias.sp} {}]
        list [bench_test::unknown_cell $run cmlbuf_x1] [rate $run hardened_gbps]
    } -result {1 {}}

    # data rate of a PRBS-7 pattern
    # Each stand-in stage scales the differential input by its gain, so the device under test, the
    # third stage from the ideal source, swings 800 mV times the gain cubed. 0.8255 cubed is 0.5625.
    proc open_everywhere {run} {
        regexp -line {^note: the eye was open at every step up to (\S+) Mb/s\s*$} [lindex $run 1]
    }

    ::test rate-eye-every-step {an eye of 800 mV is open at every step and gives the highest step} -body {
        variable buffer
        set run [bench_test::run rate_eye_every_step rate_cmlbuf_x1 $buffer {}]
        list [searched $run Mb/s] [rate $run rate_gbps] [open_everywhere $run]
    } -result [list {*}[bisection 60 480 7 1e9] 1]

    ::test rate-eye-past {an eye of 449 mV fails every step and prints no rate} -body {
        variable buffer
        set run [bench_test::run rate_eye_past rate_cmlbuf_x1 $buffer {gain_y 0.8250 gain_y_n 0.8250}]
        list [searched $run Mb/s] [rate $run rate_gbps]
    } -result [list [lindex [bisection 60 480 7 0] 0] {}]

    ::test rate-eye-within {an eye of 451 mV is open at every step} -body {
        variable buffer
        set run [bench_test::run rate_eye_within rate_cmlbuf_x1 $buffer {gain_y 0.8260 gain_y_n 0.8260}]
        list [rate $run rate_gbps] [open_everywhere $run]
    } -result [list [lindex [bisection 60 480 7 1e9] 1] 1]
}

namespace eval hardened_second_test {
    # The tool makes its own namespace, so it is sourced at the global level.
    namespace eval :: [list source [file join $::root tools measured.tcl]]

    # second simulation of each search figure at one corner
    # The step benches give each rate from one edge: the chain's and the eye's from the step response
    # of the same stages, the divider's from the settling after each edge of a slow clock. An isolated
    # bit after a long run is the worst case that the step sees, and other patterns of a PRBS-7 can only
    # be worse, so the chain's estimate may lie above the search but not below it by more than the
    # search's 3.3% step.
    variable limits {
        chain {hardened_cmlbuf_x1 hardened_gbps step_cmlbuf_x1 estimate_gbps 0.95 1.25}
        eye {rate_cmlbuf_x1 rate_gbps step_cmlbuf_x1 eye_estimate_gbps 0.75 1.25}
        divider {hardened_cmllat_x1 hardened_ghz step_cmllat_x1 estimate_ghz 0.85 1.15}
    }

    proc agrees {kind searched estimate} {
        variable limits
        lassign [dict get $limits $kind] - - - - least most
        set ratio [expr {$estimate / $searched}]
        expr {$ratio >= $least && $ratio <= $most}
    }

    # searched and estimated figure of the measured table at one corner
    proc pair {kind cell corner} {
        variable limits
        lassign [dict get $limits $kind] bench figure step estimate
        set table [measured::read_table [file join $::root build measured $cell $corner.csv]]
        list [measured::value $table $bench $figure] [measured::value $table $step $estimate]
    }

    proc verdict {kind cell corner} {
        lassign [pair $kind $cell $corner] searched estimate
        if {[agrees $kind $searched $estimate]} {
            return agrees
        }
        format "search %.4f against estimate %.4f" $searched $estimate
    }

    proc factor_two {kind cell corner} {
        lassign [pair $kind $cell $corner] searched estimate
        list [agrees $kind [expr {2 * $searched}] $estimate] [agrees $kind [expr {$searched / 2}] $estimate]
    }

    ::test hardened-second-chain {the chain's hardened rate at ss_cold agrees with its step response} -body {
        verdict chain cmlbuf_x1 ss_cold
    } -result agrees

    ::test hardened-second-chain-factor-two {the comparison fails a chain rate twice or half as large} -body {
        factor_two chain cmlbuf_x1 ss_cold
    } -result {0 0}

    ::test hardened-second-divider {the divider's hardened clock at ss_cold agrees with its settling on a slow clock} -body {
        verdict divider cmllat_x1 ss_cold
    } -result agrees

    ::test hardened-second-divider-factor-two {the comparison fails a hardened clock twice or half as large} -body {
        factor_two divider cmllat_x1 ss_cold
    } -result {0 0}

    ::test rate-second-eye {the data rate at ss_cold agrees with the eye of the step response} -body {
        verdict eye cmlbuf_x1 ss_cold
    } -result agrees

    ::test rate-second-eye-factor-two {the comparison fails a data rate twice or half as large} -body {
        factor_two eye cmlbuf_x1 ss_cold
    } -result {0 0}

    # limits
    ::test hardened-second-limits {ratios just inside and just outside each limit} -body {
        list [agrees chain 1.0 0.951] [agrees chain 1.0 0.949] [agrees chain 1.0 1.249] [agrees chain 1.0 1.251] \
            [agrees divider 1.0 0.851] [agrees divider 1.0 0.849] [agrees divider 1.0 1.149] [agrees divider 1.0 1.151]
    } -result {1 0 1 0 1 0 1 0}
}
