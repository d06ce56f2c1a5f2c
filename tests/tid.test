namespace eval tid_test {
    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests tid]

    # The tool makes its own namespace, so it is sourced at the global level.
    namespace eval :: [list source [file join $::root tools tid.tcl]]

    variable spec [tid::steps [file join $::root spec tid.json]]
    variable corners {
        tt {mos_tt res_typ cap_typ dio_tt 25 1.2}
        ss {mos_ss res_wcs cap_wcs dio_ss 125 1.08}
        ss_cold {mos_ss res_wcs cap_wcs dio_ss -40 1.08}
    }

    proc read_case {name} {
        variable cases
        set fd [open [file join $cases $name]]
        set text [read $fd]
        close $fd
        return $text
    }

    # a header as signoff writes it for a command bench: the corner's libraries, temperature and supply
    proc header {corner} {
        variable scratch
        variable corners
        lassign [dict get $corners $corner] mos res cap dio temp vdd
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        file mkdir $scratch
        set path [file join $scratch header_$corner.spice]
        set fd [open $path w]
        puts $fd "* $corner"
        puts $fd ".lib [file join $models cornerMOSlv.lib] $mos"
        puts $fd ".lib [file join $models cornerRES.lib] $res"
        puts $fd ".lib [file join $models cornerCAP.lib] $cap"
        puts $fd ".lib [file join $models cornerDIO.lib] $dio"
        puts $fd ".temp $temp"
        puts $fd ".param vdd=$vdd"
        close $fd
        return $path
    }

    # values that a deck prints as name = value, by name
    proc printed {output} {
        set values {}
        foreach line [split $output \n] {
            if {[regexp {^\s*([\w().]+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict set values [string tolower $name] $value
            }
        }
        return $values
    }

    # operating point of the stage, untransformed or at a step
    proc stage_levels {name corner netlist} {
        variable scratch
        set deck [join [list "* tid stage" ".include [header $corner]" $netlist \
            "VDD vdd 0 {vdd}" "VBN vbn 0 0.6" "VA a 0 {vdd - 0.2}" "VA_N a_n 0 {vdd - 0.8}" \
            "X1 a a_n y y_n vbn vdd 0 tidstage" ".control" "op" "print v(y) v(y_n) v(x1.tail)" ".endc" ".end"] \n]
        set values [printed [tid::ngspice [file join $scratch $name] $deck]]
        foreach node {v(y) v(y_n) v(x1.tail)} {
            if {![dict exists $values $node]} {
                error "the stage printed no $node"
            }
        }
        list [dict get $values v(y)] [dict get $values v(y_n)] [dict get $values v(x1.tail)]
    }

    # largest difference of two lists of levels, relative to the first
    proc worst_ratio {reference levels} {
        set worst 0
        foreach a $reference b $levels {
            set worst [expr {max($worst, abs($b - $a) / abs($a))}]
        }
        return $worst
    }

    # VBN is a fixed source, so no mirror hides a change of the tail current. The drop of the loaded
    # output (its load current) is held as well, since a level near the rail would hide a change of
    # current.
    ::test tid-step-zero {at step 0 the transformed stage keeps its DC levels and its load current within 1% at tt, ss and ss_cold} -body {
        variable spec
        variable corners
        set netlist [read_case tid_stage.spice]
        set dosed [tid::transform $netlist $spec [tid::step $spec 0] gate {}]
        set result {}
        foreach corner {tt ss ss_cold} {
            set vdd [lindex [dict get $corners $corner] end]
            set plain [stage_levels step_zero_plain_$corner $corner $netlist]
            set levels [stage_levels step_zero_dosed_$corner $corner $dosed]
            set drops [list [expr {$vdd - [lindex $plain 1]}]]
            set dosed_drops [list [expr {$vdd - [lindex $levels 1]}]]
            lappend result [expr {[worst_ratio $plain $levels] < 0.01 && [worst_ratio $drops $dosed_drops] < 0.01}]
        }
        set result
    } -result {1 1 1}

    # current of one edge element at VGS = 0 V and VDS = VDD, taken from the transformed netlist of a
    # one-finger device
    proc edge_current {name corner length step offset} {
        variable scratch
        variable spec
        set device ".subckt tidone D G S B\nX1 D G S B sg13_lv_nmos w=5u l=${length}u ng=1\n.ends tidone"
        set dosed [tid::transform $device $spec $step gate [dict create [tid::length_key ${length}u] $offset]]
        set kept {}
        foreach line [split $dosed \n] {
            if {[regexp {^[A-Za-z]tid_[etdgsbx]} $line] && ![string match {Vtid_g_*} $line]} {
                lappend kept $line
            }
        }
        if {[llength $kept] != 9} {
            error "the transform gave [llength $kept] lines of the edge element of one finger, not 9"
        }
        set deck [join [list "* tid edge element" ".include [header $corner]" ".subckt tidedge D G S B" {*}$kept \
            ".ends tidedge" "VD d 0 {vdd}" "X1 d 0 0 0 tidedge" ".control" "op" "let id = -i(vd)" "print id" \
            ".endc" ".end"] \n]
        set values [printed [tid::ngspice [file join $scratch $name] $deck]]
        if {![dict exists $values id]} {
            error "the edge element printed no current"
        }
        # two edges a finger
        expr {[dict get $values id] / 2}
    }

    ::test tid-edge-current {one edge element carries the step's current within 10% at ss and ss_cold, at both lengths} -body {
        variable spec
        variable scratch
        set wrong {}
        set count 0
        foreach corner {ss ss_cold} {
            foreach length {0.13 1} {
                foreach number {1 2 3 4} {
                    set step [tid::step $spec $number]
                    set current [dict get $step edge_leakage_a]
                    set offset [tid::edge_offset [header $corner] $length $current \
                        [file join $scratch sweep_${corner}_${length}_$number]]
                    set carried [edge_current edge_${corner}_${length}_$number $corner $length $step $offset]
                    incr count
                    if {abs($carried / $current - 1) > 0.1} {
                        lappend wrong "$corner, $length um, step $number: $carried A against $current A"
                    }
                }
            }
        }
        list $count $wrong
    } -result {16 {}}

    # The offset depends on the corner: one solved at ss leaves an edge at ss_cold far below its current.
    ::test tid-edge-corner {an edge offset solved at ss carries less than a tenth of step 1 at ss_cold} -body {
        variable spec
        variable scratch
        set step [tid::step $spec 1]
        set current [dict get $step edge_leakage_a]
        set offset [tid::edge_offset [header ss] 0.13 $current [file join $scratch sweep_corner_ss]]
        set carried [edge_current edge_corner ss_cold 0.13 $step $offset]
        expr {$carried / $current < 0.1}
    } -result 1

    # The edges of all fingers share the finger's four nodes, so they are one line of m = 16, and its
    # twin is another.
    ::test tid-fingers {eight fingers give sixteen edges and keep their width} -body {
        variable spec
        set dosed [tid::transform [read_case tid_fingers.spice] $spec [tid::step $spec 1] gate {0.5 0.2}]
        set edge {sg13_lv_nmos w=0.15u l=0.5u ng=1 m=16 as=1e-30 ad=1e-30 ps=0 pd=0}
        list [regexp -all -line "^Xtid_e_X1 D tid_e_X1 S B $edge\$" $dosed] \
            [regexp -all -line "^Xtid_t_X1 tid_tx_X1 tid_tg_X1 tid_ts_X1 tid_tb_X1 $edge\$" $dosed] \
            [regexp -all -line {^X1 D tid_g_X1 S B sg13_lv_nmos l=0.5u w=40u ng=8 m=1$} $dosed] \
            [regexp -all -line {^Vtid_g_X1 tid_g_X1 G dc 0.025$} $dosed] \
            [regexp -all -line {^Vtid_e_X1 tid_e_X1 G dc 0.2$} $dosed] \
            [regexp -all -line {^Ftid_t_X1 S D Vtid_t_X1 1$} $dosed]
    } -result {1 1 1 1 1 1}

    # Parameters split over continuation lines, with a comment between, in upper case and with m.
    ::test tid-continued {a device continued over lines with m = 2 gives its edges m = 2 x ng x m} -body {
        variable spec
        set text ".subckt tidcontinued D G S B\nX1 D G S B sg13_lv_nmos\n* widths\n+ W=10u L=1u\n+ NG=2 M=2\n.ends"
        set dosed [tid::transform $text $spec [tid::step $spec 1] gate {1 0.2}]
        list [regexp -all -line {^X1 D tid_g_X1 S B sg13_lv_nmos w=10u l=1u ng=2 m=2$} $dosed] \
            [regexp -all -line {^Xtid_e_X1 D tid_e_X1 S B sg13_lv_nmos w=0.15u l=1u ng=1 m=8 } $dosed] \
            [regexp -all -line {^\+} $dosed]
    } -result {1 1 0}

    ::test tid-pmos-shift {a PMOS takes its own shift and no edges} -body {
        variable spec
        set dosed [tid::transform [read_case tid_stage.spice] $spec [tid::step $spec 4] gate {0.13 0.3 1 0.3}]
        list [regexp -all -line {^Vtid_g_X4 tid_g_X4 VSS dc 0.2$} $dosed] [regexp -all {tid_e_X4} $dosed] \
            [regexp -all -line {^X3 tail tid_g_X3 VSS VSS sg13_lv_nmos w=8u l=1u ng=2$} $dosed]
    } -result {1 0 1}

    ::test tid-resistor {the resistor variant puts VDD over the leakage of all edges beside each finger line, and nothing at step 0} -body {
        variable spec
        set dosed [tid::transform [read_case tid_fingers.spice] $spec [tid::step $spec 4] resistor {} 1.08]
        set clean [tid::transform [read_case tid_fingers.spice] $spec [tid::step $spec 0] resistor {} 1.08]
        list [regexp -all -line {^Rtid_e_X1 D S 67500$} $dosed] [regexp -all {tid_e_} $dosed] [regexp -all {tid_e_} $clean]
    } -result {1 1 0}

    # swing of the hand stage at a step, with the off side's gate held at the tail, where VGS_off = 0 V
    proc hand_swing {name corner number offsets} {
        variable scratch
        variable spec
        set netlist [tid::transform [read_case tid_hand.spice] $spec [tid::step $spec $number] gate $offsets]
        set deck [join [list "* tid hand stage" ".include [header $corner]" $netlist "VDD vdd 0 {vdd}" \
            "VA a 0 {vdd - 0.2}" "EA_N a_n 0 x1.tail 0 1" "X1 a a_n y y_n vdd 0 tidhand" ".control" "op" \
            "let swing = v(y) - v(y_n)" "print swing" ".endc" ".end"] \n]
        set values [printed [tid::ngspice [file join $scratch $name] $deck]]
        if {![dict exists $values swing]} {
            error "the hand stage printed no swing"
        }
        dict get $values swing
    }

    # Hand estimate: at step 4 the four edges of the off side each carry about the step's current,
    # which leaves the on side, so each output moves by 4 x I_edge x R_L and the swing by twice that.
    # The edges see 0.73 V of VDS rather than VDD, and the loss comes to 0.83 of the estimate.
    ::test tid-hand-swing-loss {the swing loss at step 4 at ss_cold is within 25% of 2 x 4 edges x I_edge x R_L} -body {
        variable spec
        variable scratch
        set current [dict get [tid::step $spec 4] edge_leakage_a]
        set offset [tid::edge_offset [header ss_cold] 0.13 $current [file join $scratch hand_sweep]]
        set before [hand_swing hand_0 ss_cold 0 {}]
        set after [hand_swing hand_4 ss_cold 4 [dict create 0.13 $offset]]
        set hand [expr {2 * 4 * $current * 2500}]
        set ratio [expr {($before - $after) / $hand}]
        list [format %.1f [expr {1000 * $hand}]] [expr {$ratio > 0.75 && $ratio < 1.25}] \
            [expr {2 * $ratio > 1.25 || 2 * $ratio < 0.75}] [expr {$ratio / 2 > 1.25 || $ratio / 2 < 0.75}]
    } -result {20.0 1 1 1}

    # On the netlist that signoff extracts with resistance, the nodes named reference and replica_gate
    # stand for the gates of the OTA pair's fingers, which carry no DC current. The test needs the
    # netlists of a signoff run, which make test writes before the unit tests.
    ::test tid-bias-nodes-extracted {the named OTA input nodes of the extracted cmlbias equal its finger gates at DC} -body {
        variable scratch
        set netlist [tid::read_file [file join $::root build signoff polder netlists cmlbias.spice]]
        set gates {reference {} replica_gate {}}
        foreach line [split $netlist \n] {
            if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos\s} $line -> drain gate source]
                    && ([string match ota_tail* $drain] || [string match ota_tail* $source])} {
                foreach side {reference replica_gate} {
                    if {$gate eq $side || [string match ${side}__* $gate]} {
                        dict lappend gates $side $gate
                    }
                }
            }
        }
        set probes {}
        dict for {side nodes} $gates {
            if {[llength $nodes] < 2} {
                error "the extracted cmlbias has [llength $nodes] OTA fingers on $side"
            }
            foreach node [lsort -unique $nodes] {
                lappend probes "v(xbias.$node)"
            }
        }
        set deck [join [list "* OTA inputs" ".include [header tt]" $netlist "VDD vdd 0 {vdd}" \
            "xbias vbn vdd 0 cmlbias" ".control" "op" "print v(xbias.reference) v(xbias.replica_gate)" \
            {*}[lmap probe $probes {string cat "print " $probe}] ".endc" ".end"] \n]
        set values [printed [tid::ngspice [file join $scratch bias_nodes] $deck]]
        set named [expr {[dict get $values v(xbias.reference)] - [dict get $values v(xbias.replica_gate)]}]
        set means {}
        dict for {side nodes} $gates {
            set total 0.0
            foreach node $nodes {
                set total [expr {$total + [dict get $values [string tolower "v(xbias.$node)"]]}]
            }
            lappend means [expr {$total / [llength $nodes]}]
        }
        set fingers [expr {[lindex $means 0] - [lindex $means 1]}]
        list [expr {abs($named - $fingers) < 1e-6 + 0.01 * abs($fingers)}] [expr {abs($fingers) > 1e-5}]
    } -result {1 1}

    # A second simulation of the bias error: the static deck of cmlbuf_x1 at step 4 and tt, on the
    # schematic netlists, against a plain deck of the same circuit that prints the two OTA inputs of
    # the cmlbias in both input states.
    ::test tid-bias-error-second {the bias error of a step deck equals the OTA inputs' difference of a second deck within 1%} -body {
        variable spec
        variable scratch
        set cells [join [list [tid::read_file [file join $::root cells cmlbias.cdl]] \
            [tid::read_file [file join $::root cells cmlbuf_x1.cdl]]] \n]
        set template [string map {@dut@ cmlbuf_x1 @inner@ {}} \
            [tid::read_file [file join $::root benches tid static_cmlbuf_x1.sp]]]
        set header [header tt]
        set step [tid::step $spec 4]
        set offsets [dict get [tid::offsets $header "$cells\n$template" $spec [file join $scratch bias_sweeps]] 4]
        set deck [tid::step_deck cmlbuf_x1 $header $cells $template $spec $step gate $offsets 1.2]
        set figure [dict get [tid::step_values static [tid::ngspice [file join $scratch bias_step] $deck]] \
            step_bias_error_mv]
        set plain [string range $deck 0 [string first "\n.control" $deck]]
        append plain [join [list ".control" "op" "let one = v(xbias.reference) - v(xbias.replica_gate)" "print one" \
            "alter va dc = -0.8" "alter va_n dc = 0" "op" "let two = v(xbias.reference) - v(xbias.replica_gate)" \
            "print two" ".endc" ".end"] \n]
        set values [printed [tid::ngspice [file join $scratch bias_plain] $plain]]
        set second [expr {1000 * max(abs([dict get $values one]), abs([dict get $values two]))}]
        list [expr {$figure > 0.01}] [expr {abs($figure - $second) < 0.01 * $second}] \
            [expr {abs(2 * $figure - $second) < 0.01 * $second}] [expr {abs($figure - 2 * $second) < 0.01 * $second}]
    } -result {1 1 0 0}

    # the study's report
    ::test tid-step-lines {the step lines of a bench log give each variant's figures, the divider's where it ran} -body {
        set rows [tid::step_lines [read_case tid_log.txt]]
        list [llength $rows] [lindex $rows 1 0] [lindex $rows 1 1] [dict get [lindex $rows 1 2] divider_errors] \
            [dict get [lindex $rows 1 2] swing] [dict get [lindex $rows 1 2] bias_error] \
            [dict exists [lindex $rows 2 2] clock]
    } -result {3 gate 1 1 596.1 0.87 0}

    ::test tid-step-lines-refused {a step line without the tail or the bias error, or with a garbled number, fails} -body {
        set messages {}
        foreach name {tid_log_short.txt tid_log_no_bias.txt tid_log_garbled.txt} {
            catch {tid::step_lines [read_case $name]} message
            lappend messages $message
        }
        join $messages \n
    } -result {tid: the line 'step 0 gate: swing 703.6 mV, VGS_off -23.7 mV, errors 0, VBN 391.7 mV' gives no tail
tid: the line 'step 0 gate: swing 703.6 mV, VGS_off -23.7 mV, errors 0, VBN 391.7 mV, tail 189.8 uA' gives no bias_error
tid: '7O3.6' in 'step 0 gate: swing 7O3.6 mV, VGS_off -23.7 mV, errors 0, VBN 391.7 mV, tail 189.8 uA, bias error 0.41 mV' is not a number}

    ::test tid-report-missing {a study folder without a bench's log fails} -body {
        variable scratch
        file mkdir [file join $scratch empty_study]
        catch {tid::report [file join $scratch empty_study] test} message
        regsub {in /\S*} $message {in FOLDER}
    } -result {tid: no log of tid_cmlbuf_x1 at ss in FOLDER}

    ::test tid-report-incomplete {a log that lacks a step of an element fails the report} -body {
        variable scratch
        variable cases
        set folder [file join $scratch incomplete_study]
        file mkdir [file join $folder spec tid_cmlbuf_x1 ss]
        file copy -force [file join $cases tid_log.txt] [file join $folder spec tid_cmlbuf_x1 ss command.log]
        catch {tid::report $folder test} message
        set message
    } -result {tid: the log of tid_cmlbuf_x1 at ss has not every step of both elements in order}

    ::test tid-hardened-clock {the divider runs at the ss_cold figure of the datasheet, and a datasheet without it fails} -body {
        variable cases
        set clock [tid::hardened_clock [file join $cases tid_datasheet.md]]
        catch {tid::hardened_clock [file join $cases tid_datasheet_dash.md]} dash
        catch {tid::hardened_clock [file join $cases tid_log.txt]} none
        list $clock [regsub -all {/\S*/} $dash {}] [regsub -all {/\S*/} $none {}]
    } -result {57000000.0 {tid: tid_datasheet_dash.md gives the hardened toggle clock at ss_cold as '-'} {tid: tid_log.txt states no hardened toggle clock}}

    # what a step deck prints
    ::test tid-step-values {a step deck's figures are read once each, and a missing, repeated or garbled one fails} -body {
        set good "step_swing_mv = 600.5\nstep_vgs_off_mv = -20\nstep_errors = 0\nstep_vbn_mv = 390\nstep_tail_ua = 190\nstep_bias_error_mv = 0.4"
        set values [tid::step_values static $good]
        set messages [list [dict get $values step_swing_mv]]
        foreach text [list [string map {"step_tail_ua = 190" ""} $good] "$good\nstep_errors = 1" \
                [string map {600.5 nan} $good] "step_divider_swing_mv = 700"] kind {static static static divider} {
            catch {tid::step_values $kind $text} message
            lappend messages $message
        }
        join $messages \n
    } -result {600.5
tid: the step deck printed no step_tail_ua
tid: the step deck printed step_errors twice
tid: the step deck printed step_swing_mv as 'nan'
tid: the step deck printed no step_divider_errors}

    # the figures of the judged element
    proc judged_step {swing vgs_off bias errors args} {
        dict create step_swing_mv $swing step_vgs_off_mv $vgs_off step_errors $errors step_vbn_mv 390 \
            step_tail_ua 190 step_bias_error_mv $bias {*}$args
    }

    ::test tid-judged-figures {the least swing, the highest VGS_off and bias error, in either order, and the summed errors} -body {
        set first [judged_step 600.5 -20.0 0.4 0]
        set second [judged_step 480.2 1.5 12.3 2]
        list [tid::judged_figures [dict create 0 $first 1 $second]] [tid::judged_figures [dict create 0 $second 1 $first]]
    } -result {{swing_min_mv 480.2 vgs_off_max_mv 1.5 bias_error_mv 12.3 logic_errors 2} {swing_min_mv 480.2 vgs_off_max_mv 1.5 bias_error_mv 12.3 logic_errors 2}}

    ::test tid-judged-figures-opposed {where the least swing and the highest VGS_off lie at different steps, each is found} -body {
        set first [judged_step 480.2 -20.0 10.1 0]
        set second [judged_step 600.5 -0.1 9.9 0]
        list [tid::judged_figures [dict create 0 $first 1 $second]] [tid::judged_figures [dict create 0 $second 1 $first]]
    } -result {{swing_min_mv 480.2 vgs_off_max_mv -0.1 bias_error_mv 10.1 logic_errors 0} {swing_min_mv 480.2 vgs_off_max_mv -0.1 bias_error_mv 10.1 logic_errors 0}}

    ::test tid-judged-divider {divider_errors counts the steps at which the divider failed, apart from the static errors} -body {
        set steps [dict create \
            0 [judged_step 600 -20 0.4 1 step_divider_swing_mv 700 step_divider_errors 0] \
            1 [judged_step 590 -19 0.5 0 step_divider_swing_mv 440 step_divider_errors 1] \
            2 [judged_step 580 -18 0.6 0 step_divider_swing_mv 430 step_divider_errors 1]]
        set figures [tid::judged_figures $steps]
        list [dict get $figures logic_errors] [dict get $figures divider_errors] \
            [dict exists [tid::judged_figures [dict filter $steps key 0]] divider_errors] \
            [dict exists [tid::judged_figures [dict create 0 [judged_step 600 -20 0.4 0]]] divider_errors]
    } -result {1 2 1 0}

    ::test tid-judged-refused {no step, a missing, garbled or non-count value, or a divider at some steps only, fails} -body {
        set inputs [list {} \
            [dict create 0 [dict remove [judged_step 600 -20 0.4 0] step_bias_error_mv]] \
            [dict create 0 [judged_step 600 -20 0x10 0]] \
            [dict create 0 [judged_step 600 -20 0.4 -1] 1 [judged_step 600 -20 0.4 1]] \
            [dict create 0 [judged_step 600 -20 0.4 1.9]] \
            [dict create 0 [judged_step 600 -20 0.4 0 step_divider_swing_mv 700]] \
            [dict create 0 [judged_step 600 -20 0.4 0 step_divider_swing_mv 700 step_divider_errors 0.4]] \
            [dict create 0 [judged_step 600 -20 0.4 0 step_divider_swing_mv 700 step_divider_errors 0] \
                1 [judged_step 590 -19 0.5 0]]]
        set messages {}
        foreach steps $inputs {
            catch {tid::judged_figures $steps} message
            lappend messages $message
        }
        join $messages \n
    } -result {tid: no step to judge
tid: step 0 has no step_bias_error_mv
tid: step 0 gives step_bias_error_mv as '0x10'
tid: step 0 gives step_errors as -1, not a count
tid: step 0 gives step_errors as 1.9, not a count
tid: step 0 has no step_divider_errors
tid: step 0 gives step_divider_errors as 0.4, not a count
tid: the divider ran at some steps and not at others}

    ::test tid-figure-lines {figures just past their bounds print past them, and a garbled figure fails} -body {
        set text [tid::figure_lines {vgs_off_max_mv 0.004 bias_error_mv 10.004 swing_min_mv 449.996 logic_errors 0}]
        catch {tid::figure_lines {vgs_off_max_mv 0.0O4}} message
        list $text $message
    } -result {{vgs_off_max_mv = 0.004
bias_error_mv = 10.004
swing_min_mv = 449.996
logic_errors = 0} {tid: the figure vgs_off_max_mv is '0.0O4'}}

    ::test tid-study-outcome {a study goes on to its report after missed rows, and stops on any other failure} -body {
        set missed {{row bias_tid_error, missed: 113.19 mV (at most 10) at ss; 3 values from 61.58 to 113.19, 3 outside}}
        set messages {}
        foreach {code lines} [list 0 {} 1 $missed 1 {{tid_cmlbuf_x1 ss: swing_min_mv=564.62}} 2 $missed 1 {}] {
            lappend messages [expr {[catch {tid::study_outcome {signoff sim} $code $lines} message] ? $message : "report"}]
        }
        join $messages \n
    } -result {report
report
tid: signoff sim failed with exit code 1
tid: signoff sim failed with exit code 2
tid: signoff sim failed with exit code 1}

    ::test tid-bench-variant-twice {a variant named twice fails before any run} -body {
        set saved [array get ::env SIGNOFF_*]
        foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
            set ::env($name) nokit
        }
        catch {tid::bench cmlbuf_x1 {gate gate}} message
        foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
            unset ::env($name)
        }
        array set ::env $saved
        set message
    } -result {tid: the variants gate gate name one twice}

    ::test tid-bench-outside-signoff {the bench refuses to run without the variables that signoff sets} -body {
        set saved [array get ::env SIGNOFF_*]
        foreach {name value} $saved {
            unset ::env($name)
        }
        catch {tid::bench cmlbuf_x1 gate} message
        array set ::env $saved
        set message
    } -result {tid: SIGNOFF_NETLIST is not set; the bench runs under signoff}

    ::test tid-largest-difference {the largest difference between a cell and its twin is found in either order of the logs} -body {
        set rows [tid::step_lines [read_case tid_log.txt]]
        set other $rows
        lset other 1 2 [dict replace [lindex $other 1 2] swing 590.0]
        lset other 2 2 [dict replace [lindex $other 2 2] swing 700.0]
        set later $rows
        lset later 1 2 [dict replace [lindex $later 1 2] swing 595.1]
        lset later 2 2 [dict replace [lindex $later 2 2] swing 698.6]
        list [tid::largest_difference $rows $other swing] [tid::largest_difference $other $rows swing] \
            [tid::largest_difference $rows $later swing] [tid::largest_difference $rows $rows swing] \
            [catch {tid::largest_difference $rows [lrange $rows 0 1] swing}]
    } -result {{6.100000000000023 {step 1, gate}} {6.100000000000023 {step 1, gate}} {5.0 {step 0, resistor}} {0.0 {step 0, gate}} 1}

    # refused inputs
    proc refused {script} {
        list [catch {uplevel 1 $script} message] $message
    }

    ::test tid-unknown-model {a device line of a model that the transform does not know fails} -body {
        variable spec
        refused {tid::transform [read_case tid_unknown.spice] $spec [tid::step $spec 1] gate {0.13 0.2}}
    } -result {1 {tid: line 4 uses nokit_nmos, which the transform does not know: X2 D G S B nokit_nmos w=5u l=0.13u}}

    ::test tid-primitive {a MOSFET written as a primitive fails} -body {
        variable spec
        refused {tid::transform [read_case tid_primitive.spice] $spec [tid::step $spec 1] gate {}}
    } -result {1 {tid: line 3 is a device the transform does not know: M1 D G S B nmos w=5u l=0.13u}}

    ::test tid-empty {an empty netlist fails} -body {
        variable spec
        refused {tid::transform [read_case tid_empty.spice] $spec [tid::step $spec 1] gate {}}
    } -result {1 {tid: the netlist defines no subcircuit}}

    ::test tid-narrow {a finger narrower than its two edges fails, and so does a fractional finger count} -body {
        variable spec
        set messages {}
        foreach text [list ".subckt a D G S B\nX1 D G S B sg13_lv_nmos w=0.28u l=1u\n.ends" \
                ".subckt a D G S B\nX1 D G S B sg13_lv_nmos w=2u l=1u ng=1.5\n.ends" \
                ".subckt a D G S B\nX1 D G S B sg13_lv_nmos w={wp} l=1u\n.ends"] {
            catch {tid::transform $text $spec [tid::step $spec 0] gate {}} message
            lappend messages $message
        }
        join $messages \n
    } -result {tid: line 2 has fingers narrower than its two edges: X1 D G S B sg13_lv_nmos w=0.28u l=1u
tid: line 2 has ng or m that is not a whole number of at least 1: X1 D G S B sg13_lv_nmos w=2u l=1u ng=1.5
tid: '{wp}' is not a number}

    ::test tid-no-devices {a subcircuit without devices passes unchanged} -body {
        variable spec
        tid::transform ".subckt tapguard VDD VSS\n.ends tapguard" $spec [tid::step $spec 4] gate {}
    } -result ".subckt tapguard VDD VSS\n.ends tapguard"

    ::test tid-no-offset {a length without a solved offset fails} -body {
        variable spec
        refused {tid::transform [read_case tid_fingers.spice] $spec [tid::step $spec 1] gate {0.13 0.2}}
    } -result {1 {tid: no edge offset for a length of 0.5 um}}

    ::test tid-step-files {a missing, garbled or truncated step file and a step past the last fail} -body {
        variable cases
        variable spec
        set messages {}
        foreach name {tid_missing.json tid_garbled.json tid_truncated.json} {
            catch {tid::steps [file join $cases $name]} message
            lappend messages [regsub -all {/\S*/} $message {}]
        }
        catch {tid::step $spec 5} message
        lappend messages $message
        lset messages 2 [string match {tid: tid_truncated.json is not JSON: *} [lindex $messages 2]]
        join $messages \n
    } -result {tid: no step file tid_missing.json
tid: tid_garbled.json, step 1: nmos_dvth_mv is missing or not a number
1
tid: there is no step 5; the steps are 0 to 4}
}
