package require json

namespace eval tid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mos {sg13_lv_nmos sg13_lv_pmos}
    variable passive {rppd}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}

    # dose steps
    # Returns a dict: edge_width_um, and steps, a list of dicts with step, nmos_dvth_mv, pmos_dvth_mv
    # and edge_leakage_a, numbered from 0 in order.
    proc steps {path} {
        if {![file exists $path]} {
            error "tid: no step file $path"
        }
        set fd [open $path]
        set text [read $fd]
        close $fd
        if {[catch {json::json2dict $text} spec]} {
            error "tid: $path is not JSON: $spec"
        }
        if {[catch {dict get $spec edge_width_um} width] || ![is_number $width] || $width <= 0} {
            error "tid: $path gives no edge_width_um above 0"
        }
        if {[catch {dict get $spec steps} list] || [llength $list] == 0} {
            error "tid: $path lists no steps"
        }
        set kept {}
        foreach entry $list {
            set number [llength $kept]
            foreach key {step nmos_dvth_mv pmos_dvth_mv edge_leakage_a} {
                if {[catch {dict get $entry $key} value] || ![is_number $value]} {
                    error "tid: $path, step $number: $key is missing or not a number"
                }
            }
            if {[dict get $entry step] != $number} {
                error "tid: $path: step [dict get $entry step] stands where step $number belongs"
            }
            if {[dict get $entry edge_leakage_a] < 0} {
                error "tid: $path, step $number: edge_leakage_a is below 0"
            }
            lappend kept [dict filter $entry key step nmos_dvth_mv pmos_dvth_mv edge_leakage_a]
        }
        dict create edge_width_um $width steps $kept
    }

    proc step {spec number} {
        set list [dict get $spec steps]
        if {![string is integer -strict $number] || $number < 0 || $number >= [llength $list]} {
            error "tid: there is no step $number; the steps are 0 to [expr {[llength $list] - 1}]"
        }
        lindex $list $number
    }

    # a plain decimal number, so that nan, inf and trailing text are refused
    proc is_number {text} {
        regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
    }

    # a SPICE number with its scale suffix, in base units
    proc number {text} {
        variable scale
        set lower [string tolower $text]
        if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $lower -> value suffix]} {
            error "tid: '$text' is not a number"
        }
        if {$suffix eq ""} {
            return [expr {double($value)}]
        }
        expr {$value * [dict get $scale $suffix]}
    }

    # the lines of a netlist, with continuation lines joined to the line they continue
    proc lines {text} {
        set joined {}
        set last -1
        foreach line [split $text \n] {
            set line [string trimright $line \r]
            if {[string match {+*} $line] && $last >= 0} {
                lset joined $last "[lindex $joined $last] [string range $line 1 end]"
            } else {
                lappend joined $line
                if {![string match {[*$]*} [string trim $line]] && [string trim $line] ne ""} {
                    set last [expr {[llength $joined] - 1}]
                }
            }
        }
        return $joined
    }

    # node list, model and parameters (keys in lower case) of an X line
    proc instance {line} {
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -regexp $words {=}]
        if {$first < 0} {
            set first [llength $words]
        }
        set model [lindex $words [expr {$first - 1}]]
        set nodes [lrange $words 1 [expr {$first - 2}]]
        set parameters {}
        foreach word [lrange $words $first end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "tid: '$word' in '$line' is not a parameter"
            }
            dict set parameters [string tolower $key] $value
        }
        list [lindex $words 0] $nodes $model $parameters
    }

    proc format_line {name nodes model parameters} {
        set words [concat [list $name] $nodes [list $model]]
        dict for {key value} $parameters {
            lappend words $key=$value
        }
        join $words
    }

    # a length in um, as the key of an edge offset
    proc length_key {l} {
        format %.4g [expr {1e6 * [number $l]}]
    }

    # The netlist with the step applied to every sg13_lv device.
    # Every gate takes a source in series that shifts the device's threshold by dVth. The STI edges
    # of each NMOS finger, two a finger, are one device line of the edge width, the finger's length
    # and m = 2 x ng x m, whose gate sits an offset above the finger's gate. A twin of that line at
    # zero offset stands on copies of the finger's terminal voltages, and its current is taken back
    # out of the drain, so the edges add only the step's leakage and the finger keeps its width.
    # (A finger narrowed by its edges carries 1% to 9% less at step 0 in the kit's model, through its
    # narrow-width term.) offsets gives the edge offset by length in um (length_key). The resistor
    # variant has no edge devices but a resistor of VDD over the edges' leakage beside each finger.
    proc transform {text spec step variant offsets {vdd 0}} {
        variable mos
        variable passive
        if {$variant ni {gate resistor}} {
            error "tid: variant $variant is neither gate nor resistor"
        }
        set width [dict get $spec edge_width_um]
        set leakage [dict get $step edge_leakage_a]
        if {$variant eq "resistor" && $leakage > 0 && $vdd <= 0} {
            error "tid: the resistor variant needs the supply"
        }
        set lines [lines $text]

        # subcircuits that the netlist itself defines
        set defined {}
        foreach line $lines {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                lappend defined [string tolower $name]
            }
        }
        if {[llength $defined] == 0} {
            error "tid: the netlist defines no subcircuit"
        }

        set out {}
        set number 0
        foreach line $lines {
            incr number
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string match {[*$+]*} $trimmed] || [string match {.*} $trimmed]} {
                if {![string match {+*} $trimmed]} {
                    lappend out $line
                }
                continue
            }
            switch -regexp -- [string index $trimmed 0] {
                {[RrCcLlVvIiEeFfGgHhBb]} {
                    lappend out $line
                    continue
                }
                {[Xx]} {}
                default {
                    error "tid: line $number is a device the transform does not know: $trimmed"
                }
            }
            lassign [instance $trimmed] name nodes model parameters
            set kind [string tolower $model]
            if {$kind ni $mos && ($kind in $passive || $kind in $defined)} {
                lappend out $trimmed
                continue
            }
            if {$kind ni $mos} {
                error "tid: line $number uses $model, which the transform does not know: $trimmed"
            }
            if {[llength $nodes] != 4} {
                error "tid: line $number has [llength $nodes] nodes, not drain, gate, source and bulk: $trimmed"
            }
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "tid: line $number has no $key: $trimmed"
                }
                number [dict get $parameters $key]
            }
            lassign $nodes drain gate source bulk
            set fingers 1
            set multiplier 1
            if {[dict exists $parameters ng]} {
                set fingers [number [dict get $parameters ng]]
            }
            if {[dict exists $parameters m]} {
                set multiplier [number [dict get $parameters m]]
            }
            if {$fingers < 1 || $fingers != int($fingers) || $multiplier < 1 || $multiplier != int($multiplier)} {
                error "tid: line $number has ng or m that is not a whole number of at least 1: $trimmed"
            }
            if {1e6 * [number [dict get $parameters w]] / $fingers < 2 * $width - 1e-9} {
                error "tid: line $number has fingers narrower than its two edges: $trimmed"
            }

            # gate offset
            set shift [expr {$kind eq "sg13_lv_nmos" ? [dict get $step nmos_dvth_mv] : [dict get $step pmos_dvth_mv]}]
            set inner tid_g_$name
            lappend out "Vtid_g_$name $inner $gate dc [format %.6g [expr {$shift == 0 ? 0.0 : -1e-3 * $shift}]]"
            lappend out [format_line $name [list $drain $inner $source $bulk] $model $parameters]
            if {$kind eq "sg13_lv_pmos"} {
                continue
            }

            # edges
            set edges [expr {int(2 * $fingers * $multiplier)}]
            if {$variant eq "resistor"} {
                if {$leakage > 0} {
                    lappend out "Rtid_e_$name $drain $source [format %.6g [expr {$vdd / $leakage / $edges}]]"
                }
                continue
            }
            set key [length_key [dict get $parameters l]]
            if {$leakage > 0} {
                if {![dict exists $offsets $key]} {
                    error "tid: no edge offset for a length of $key um"
                }
                set offset [dict get $offsets $key]
            } else {
                set offset 0
            }
            set edge [dict create w [format %gu $width] l [dict get $parameters l] ng 1 m $edges \
                as 1e-30 ad 1e-30 ps 0 pd 0]
            foreach key {pre_layout trise} {
                if {[dict exists $parameters $key]} {
                    dict set edge $key [dict get $parameters $key]
                }
            }
            lappend out "Vtid_e_$name tid_e_$name $gate dc [format %.6g $offset]"
            lappend out [format_line Xtid_e_$name [list $drain tid_e_$name $source $bulk] $model $edge]
            foreach terminal {d g s b} node [list $drain $gate $source $bulk] {
                lappend out "Etid_${terminal}_$name tid_t${terminal}_$name 0 $node 0 1"
            }
            lappend out "Vtid_t_$name tid_td_$name tid_tx_$name 0"
            lappend out [format_line Xtid_t_$name [list tid_tx_$name tid_tg_$name tid_ts_$name tid_tb_$name] \
                $model $edge]
            lappend out "Ftid_t_$name $source $drain Vtid_t_$name 1"
        }
        join $out \n
    }

    # the finger lengths of the NMOS devices of a netlist, each as length_key
    proc nmos_lengths {text} {
        set keys {}
        foreach line [lines $text] {
            set trimmed [string trim $line]
            if {![string match {[Xx]*} $trimmed]} {
                continue
            }
            lassign [instance $trimmed] name nodes model parameters
            if {[string tolower $model] eq "sg13_lv_nmos" && [dict exists $parameters l]} {
                set key [length_key [dict get $parameters l]]
                if {$key ni $keys} {
                    lappend keys $key
                }
            }
        }
        lsort -real $keys
    }

    # a folder's .spiceinit with the kit's compact models, one thread
    proc spiceinit {folder} {
        set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
        set fd [open [file join $folder .spiceinit] w]
        puts $fd "set num_threads=1"
        foreach name {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
            puts $fd "osdi [file join $osdi $name]"
        }
        close $fd
    }

    # ngspice on a deck in a folder of its own; returns its output
    proc ngspice {folder deck} {
        file mkdir $folder
        spiceinit $folder
        set path [file join $folder deck.sp]
        set fd [open $path w]
        puts $fd $deck
        close $fd
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} output]
        } finally {
            cd $here
        }
        set fd [open [file join $folder run.log] w]
        puts $fd $output
        close $fd
        if {$status} {
            error "tid: ngspice failed in $folder: [lindex [split $output \n] end]"
        }
        return $output
    }

    # Drain current of an edge device of length l um at VDS = VDD against its gate voltage, at the
    # corner of the header (its .lib lines, .temp and .param vdd), in 2 mV steps: a list of gate and
    # current pairs.
    proc edge_sweep {header l folder} {
        variable root
        set spec [steps [file join $root spec tid.json]]
        set width [dict get $spec edge_width_um]
        set deck [join [list "* tid edge sweep" ".include [file normalize $header]" \
            "VD d 0 {vdd}" "VG g 0 0" "X1 d g 0 0 sg13_lv_nmos w=${width}u l=${l}u ng=1 m=1" \
            ".control" "dc VG -0.6 0.9 0.002" "let id = -i(vd)" "wrdata current.txt id" ".endc" ".end"] \n]
        ngspice $folder $deck
        set fd [open [file join $folder current.txt]]
        set text [read $fd]
        close $fd
        set points {}
        foreach line [split $text \n] {
            if {[regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> gate value]
                    && [is_number $gate] && [is_number $value]} {
                lappend points $gate $value
            }
        }
        if {[llength $points] < 4} {
            error "tid: the sweep of the edge device of $l um printed no currents"
        }
        return $points
    }

    # gate voltage at which a sweep reaches a current, with log10 of the current interpolated
    # between the two points around it
    # Below threshold the current falls to a floor of junction leakage and rises again toward
    # negative gates, so the search runs down from the top of the sweep and takes the first crossing.
    proc offset_at {points current} {
        if {$current <= 0} {
            error "tid: an edge current of $current A has no offset"
        }
        set target [expr {log10($current)}]
        set count [expr {[llength $points] / 2}]
        for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
            set gate [lindex $points [expr {2 * $i}]]
            set value [lindex $points [expr {2 * $i + 1}]]
            set below_gate [lindex $points [expr {2 * $i - 2}]]
            set below_value [lindex $points [expr {2 * $i - 1}]]
            if {$value <= 0 || $below_value <= 0} {
                continue
            }
            set high [expr {log10($value)}]
            set low [expr {log10($below_value)}]
            if {$low <= $target && $high >= $target && $high > $low} {
                return [expr {$below_gate + ($gate - $below_gate) * ($target - $low) / ($high - $low)}]
            }
        }
        error "tid: the sweep reaches no $current A between [lindex $points 0] and [lindex $points end-1] V"
    }

    # current of a sweep at a gate voltage, interpolated linearly
    proc current_at {points gate} {
        foreach {g0 i0} [lrange $points 0 end-2] {g1 i1} [lrange $points 2 end] {
            if {$g0 <= $gate && $g1 >= $gate && $g1 > $g0} {
                return [expr {$i0 + ($i1 - $i0) * ($gate - $g0) / ($g1 - $g0)}]
            }
        }
        error "tid: the sweep does not reach $gate V"
    }

    # gate offset at which a swept edge device carries current above its current at zero offset
    proc extra_offset {points current} {
        if {$current <= 0} {
            error "tid: an edge current of $current A has no offset"
        }
        offset_at $points [expr {$current + [current_at $points 0]}]
    }

    # Gate offset at which an edge device of length l um carries current above its current at zero
    # offset, at VGS = 0 V and VDS = VDD and the corner of the header.
    proc edge_offset {header l current folder} {
        extra_offset [edge_sweep $header $l $folder] $current
    }

    # the figures that each kind of step deck prints, each exactly once
    variable step_figures {
        static {step_swing_mv step_vgs_off_mv step_errors step_vbn_mv step_tail_ua step_bias_error_mv}
        divider {step_divider_swing_mv step_divider_errors}
    }

    proc step_values {kind output} {
        variable step_figures
        set values {}
        foreach line [split $output \n] {
            if {[regexp {^\s*(step_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                if {![is_number $value]} {
                    error "tid: the step deck printed $name as '$value'"
                }
                if {[dict exists $values $name]} {
                    error "tid: the step deck printed $name twice"
                }
                dict set values $name $value
            }
        }
        foreach name [dict get $step_figures $kind] {
            if {![dict exists $values $name]} {
                error "tid: the step deck printed no $name"
            }
        }
        return $values
    }

    # A step deck: the header, the cells and the devices of the template at the step, and the
    # template's control section as written.
    proc step_deck {cell header cells template spec step variant offsets vdd} {
        set at [string first "\n.control" "\n$template"]
        if {$at < 0} {
            error "tid: the template of $cell has no .control section"
        }
        set devices [string range $template 0 [expr {$at - 1}]]
        set control [string range $template $at end]
        set dosed [transform "$cells\n$devices" $spec $step $variant $offsets $vdd]
        join [list "* tid $cell, step [dict get $step step], $variant" ".include [file normalize $header]" \
            $dosed $control ".end"] \n
    }

    # the hardened toggle clock at ss_cold that the datasheet of cmllat_x1 states, in Hz
    proc hardened_clock {path} {
        if {![file exists $path]} {
            error "tid: no datasheet $path, which states the divider's hardened clock"
        }
        set fd [open $path]
        set text [read $fd]
        close $fd
        if {![regexp -line {^\| Hardened toggle clock, at least \|(.*)\| MHz \|$} $text -> cells]} {
            error "tid: $path states no hardened toggle clock"
        }
        set value [string trim [lindex [split $cells |] end]]
        if {![is_number $value] || $value <= 0} {
            error "tid: $path gives the hardened toggle clock at ss_cold as '$value'"
        }
        expr {1e6 * $value}
    }

    proc read_file {path} {
        if {![file exists $path]} {
            error "tid: no file $path"
        }
        set fd [open $path]
        set text [read $fd]
        close $fd
        return $text
    }

    # edge offsets of every NMOS length of a netlist at every step, by step number
    proc offsets {header text spec folder} {
        set sweeps {}
        set by_step {}
        foreach step [dict get $spec steps] {
            set current [dict get $step edge_leakage_a]
            set offsets {}
            if {$current > 0} {
                foreach key [nmos_lengths $text] {
                    if {![dict exists $sweeps $key]} {
                        dict set sweeps $key [edge_sweep $header $key [file join $folder sweep_$key]]
                    }
                    dict set offsets $key [extra_offset [dict get $sweeps $key] $current]
                }
            }
            dict set by_step [dict get $step step] $offsets
        }
        return $by_step
    }

    # The figures of the judged element from the values of its steps, a dict from step number to
    # what the step decks printed: swing_min_mv, the least static swing, vgs_off_max_mv, the highest
    # VGS_off, bias_error_mv, the largest difference of the cmlbias OTA inputs, logic_errors, the
    # wrong static outputs, and, where the divider ran, divider_errors, the steps at which it failed
    # to divide with 450 mV.
    proc judged_figures {steps} {
        variable step_figures
        if {[dict size $steps] == 0} {
            error "tid: no step to judge"
        }
        set divided 0
        dict for {number values} $steps {
            set names [dict get $step_figures static]
            if {[dict exists $values step_divider_swing_mv] || [dict exists $values step_divider_errors]} {
                lappend names {*}[dict get $step_figures divider]
                incr divided
            }
            foreach name $names {
                if {![dict exists $values $name]} {
                    error "tid: step $number has no $name"
                }
                set value [dict get $values $name]
                if {![is_number $value]} {
                    error "tid: step $number gives $name as '$value'"
                }
                if {[string match *_errors $name] && ($value < 0 || $value != int($value))} {
                    error "tid: step $number gives $name as $value, not a count"
                }
            }
        }
        if {$divided != 0 && $divided != [dict size $steps]} {
            error "tid: the divider ran at some steps and not at others"
        }
        set all [dict values $steps]
        set figures [dict create \
            swing_min_mv [tcl::mathfunc::min {*}[lmap values $all {dict get $values step_swing_mv}]] \
            vgs_off_max_mv [tcl::mathfunc::max {*}[lmap values $all {dict get $values step_vgs_off_mv}]] \
            bias_error_mv [tcl::mathfunc::max {*}[lmap values $all {dict get $values step_bias_error_mv}]]]
        set errors 0
        set failed 0
        foreach values $all {
            incr errors [expr {int([dict get $values step_errors])}]
            if {$divided && [dict get $values step_divider_errors] > 0} {
                incr failed
            }
        }
        dict set figures logic_errors $errors
        if {$divided} {
            dict set figures divider_errors $failed
        }
        return $figures
    }

    # the figures as signoff reads them, at full precision so that no figure just past a bound is
    # rounded onto it
    proc figure_lines {figures} {
        set lines {}
        dict for {name value} $figures {
            if {![is_number $value]} {
                error "tid: the figure $name is '$value'"
            }
            lappend lines "$name = [expr {[string is integer -strict $value] ? $value : double($value)}]"
        }
        join $lines \n
    }

    # The total-dose bench of a cell at the corner of a signoff run: every step with each variant,
    # on the cells of $SIGNOFF_NETLIST, in static states and, for cmllat_x1, in a running divider at
    # the hardened clock of its datasheet. Prints a line for each step and variant, and the figures
    # of judged_figures for the gate-controlled element.
    proc bench {cell variants} {
        variable root
        foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists ::env($name)]} {
                error "tid: $name is not set; the bench runs under signoff"
            }
        }
        foreach variant $variants {
            if {$variant ni {gate resistor}} {
                error "tid: variant $variant is neither gate nor resistor"
            }
        }
        if {[llength [lsort -unique $variants]] != [llength $variants]} {
            error "tid: the variants $variants name one twice"
        }
        set spec [steps [file join $root spec tid.json]]
        set cells [read_file $::env(SIGNOFF_NETLIST)]
        # The twins without guard rings take their family's templates, with the twin under test. A
        # twin holds its family's cell as the instance x1, so its inner nets are named x1_NET.
        set family [regsub {_ng$} $cell {}]
        set inner [expr {$family eq $cell ? "" : "x1_"}]
        set static [read_file [file join $root benches tid static_$family.sp]]
        set templates [dict create static [string map [list @dut@ $cell @inner@ $inner] $static]]
        if {$family eq "cmllat_x1"} {
            set clock [hardened_clock [file join $root datasheet cmllat_x1.md]]
            set divider [read_file [file join $root benches tid divider_cmllat_x1.sp]]
            dict set templates divider [string map [list @period@ [format %.6g [expr {1.0 / $clock}]] @dut@ $cell] $divider]
        }
        set header $::env(SIGNOFF_HEADER)
        set vdd $::env(SIGNOFF_VDD)
        set folder $::env(SIGNOFF_DIR)

        set offsets [offsets $header "$cells\n[join [dict values $templates] \n]" $spec $folder]
        set judged {}
        foreach variant $variants {
            foreach step [dict get $spec steps] {
                set number [dict get $step step]
                set values {}
                dict for {kind template} $templates {
                    if {$kind eq "divider" && $variant ne "gate"} {
                        continue
                    }
                    set deck [step_deck $cell $header $cells $template $spec $step $variant \
                        [dict get $offsets $number] $vdd]
                    set values [dict merge $values \
                        [step_values $kind [ngspice [file join $folder step_${number}_${variant}_$kind] $deck]]]
                }
                set line [format "step %d %s: swing %.1f mV, VGS_off %.1f mV, errors %d, VBN %.1f mV, tail %.1f uA, bias error %.2f mV" \
                    $number $variant [dict get $values step_swing_mv] [dict get $values step_vgs_off_mv] \
                    [expr {int([dict get $values step_errors])}] [dict get $values step_vbn_mv] \
                    [dict get $values step_tail_ua] [dict get $values step_bias_error_mv]]
                if {[dict exists $values step_divider_errors]} {
                    append line [format ", divider at %.1f MHz: swing %.1f mV, errors %d" [expr {1e-6 * $clock}] \
                        [dict get $values step_divider_swing_mv] [expr {int([dict get $values step_divider_errors])}]]
                }
                puts $line
                if {$variant eq "gate"} {
                    dict set judged $number $values
                }
            }
        }
        if {[dict size $judged] > 0} {
            puts [figure_lines [judged_figures $judged]]
        }
    }

    # the cells of the study, the corners at which it runs, and the order of both in the report
    variable study_cells {cmlbuf_x1 cmlbuf_x1_ng cmllat_x1 cmllat_x1_ng}
    variable study_corners {ss ss_cold tt}

    # step lines of a bench's log, as {variant step figures} with figures a dict of the printed values
    proc step_lines {log} {
        set rows {}
        foreach line [split $log \n] {
            if {![regexp {^step (\d+) (gate|resistor): (.*)$} $line -> number variant rest]} {
                continue
            }
            set figures {}
            foreach {pattern key} {
                {swing (\S+) mV, VGS_off} swing
                {VGS_off (\S+) mV} vgs_off
                {errors (\d+), VBN} errors
                {VBN (\S+) mV} vbn
                {tail (\S+) uA} tail
                {bias error (\S+) mV} bias_error
                {divider at (\S+) MHz} clock
                {divider at \S+ MHz: swing (\S+) mV} divider_swing
                {divider at \S+ MHz: swing \S+ mV, errors (\d+)} divider_errors
            } {
                if {[regexp $pattern $rest -> value]} {
                    if {![is_number $value]} {
                        error "tid: '$value' in '$line' is not a number"
                    }
                    dict set figures $key $value
                }
            }
            foreach key {swing vgs_off errors vbn tail bias_error} {
                if {![dict exists $figures $key]} {
                    error "tid: the line '$line' gives no $key"
                }
            }
            lappend rows [list $variant $number $figures]
        }
        return $rows
    }

    # largest difference of a figure between two lists of step lines of the same steps, and where
    proc largest_difference {rows other key} {
        if {[llength $rows] != [llength $other]} {
            error "tid: [llength $rows] step lines against [llength $other]"
        }
        set largest 0.0
        set where {}
        foreach row $rows twin $other {
            lassign $row variant number figures
            lassign $twin twin_variant twin_number twin_figures
            if {$variant ne $twin_variant || $number != $twin_number} {
                error "tid: step $number $variant stands against step $twin_number $twin_variant"
            }
            set difference [expr {abs([dict get $figures $key] - [dict get $twin_figures $key])}]
            if {$difference > $largest || $where eq {}} {
                set largest $difference
                set where "step $number, $variant"
            }
        }
        list $largest $where
    }

    # a current in A as the table writes it, with its prefix
    proc current_text {current} {
        if {$current == 0} {
            return 0
        }
        foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA} {
            if {$current >= $scale * 0.9999} {
                return [format "%g %s" [expr {$current / $scale}] $unit]
            }
        }
        format "%g A" $current
    }

    # doc/tid.md from the logs of a study folder
    proc report {folder command} {
        variable study_cells
        variable study_corners
        set spec [steps [file join [set [namespace current]::root] spec tid.json]]
        set lines [list "<!-- generated by tools/tid.tcl from the runs of `$command`; edit the tool or the benches, not this file -->" \
            "# Total-dose study" ""]
        lappend lines [join [list \
            "Each cell was simulated on the netlist that signoff extracts, with resistance, under the dose steps of spec/tid.json." \
            "Every device gate takes the step's threshold shift, and each NMOS finger carries two STI edges whose extra leakage is the step's current at VGS = 0 V and VDS = VDD of the run's corner." \
            "The gate-controlled edge (gate) shares the finger's gate, and the plain resistor (resistor) carries the step's current at VDS = VDD whatever the gate does, and less at the lower VDS of a switch in the cell." \
            "The cmlbias, the drivers and the loads of each run are at the same step as the cell under test." \
            "Swing and VGS_off are those of dc_CELL, and errors counts wrong outputs over the static states." \
            "VBN is the bias, and the tail current is read in a copy of the tail at the same step." \
            "The bias error is the largest difference of the two inputs of the cmlbias OTA over the static states, which stays small while the bias loop regulates." \
            "The drivers' inputs are steered by ideal sources at VDD and VDD - 0.8 V, as in dc_CELL, and a clock driver fed by another CML cell leaves the clock pair of cmllat_x1 a smaller margin." \
            "The latch also runs as a divide-by-two at the hardened clock that its datasheet states, which must divide with a swing of 450 mV." \
            "The rows CELL_tid_swing and CELL_tid_errors judge the gate-controlled element at ss and ss_cold, CELL_tid_vgs_off and bias_tid_error at every corner, and cmllat_x1_tid_running the divider at ss_cold." \
            "The _ng twins are the same circuits without guard rings, so figures equal to their guarded cells' are the expected result. The largest differences are given below."] " "] ""
        lappend lines "| Step | NMOS dVth | PMOS dVth | Leakage per NMOS edge |" "| --- | --- | --- | --- |"
        foreach step [dict get $spec steps] {
            lappend lines [format "| %d | %g mV | %g mV | %s |" [dict get $step step] [dict get $step nmos_dvth_mv] \
                [dict get $step pmos_dvth_mv] [current_text [dict get $step edge_leakage_a]]]
        }
        lappend lines ""
        set logs {}
        foreach cell $study_cells {
            foreach corner $study_corners {
                set log [file join $folder spec tid_$cell $corner command.log]
                if {![file exists $log]} {
                    error "tid: no log of tid_$cell at $corner in $folder"
                }
                set rows [step_lines [read_file $log]]
                set expected {}
                foreach variant {gate resistor} {
                    foreach step [dict get $spec steps] {
                        lappend expected [list $variant [dict get $step step]]
                    }
                }
                if {[lmap row $rows {lrange $row 0 1}] ne $expected} {
                    error "tid: the log of tid_$cell at $corner has not every step of both elements in order"
                }
                dict set logs $cell $corner $rows
            }
        }

        # the twins against their guarded cells
        foreach cell $study_cells {
            set family [regsub {_ng$} $cell {}]
            if {$family eq $cell} {
                continue
            }
            set worst {}
            foreach key {swing vgs_off} {
                set largest {0.0 {}}
                foreach corner $study_corners {
                    lassign [largest_difference [dict get $logs $family $corner] [dict get $logs $cell $corner] $key] \
                        difference where
                    if {$difference > [lindex $largest 0] || [lindex $largest 1] eq {}} {
                        set largest [list $difference "$where, $corner"]
                    }
                }
                dict set worst $key $largest
            }
            lappend lines [format "%s differs from %s by at most %.1f mV in swing (%s) and %.1f mV in VGS_off (%s)." \
                $cell $family [lindex [dict get $worst swing] 0] [lindex [dict get $worst swing] 1] \
                [lindex [dict get $worst vgs_off] 0] [lindex [dict get $worst vgs_off] 1]] ""
        }

        foreach cell $study_cells {
            lappend lines "## $cell" ""
            foreach corner $study_corners {
                set rows [dict get $logs $cell $corner]
                set divider [expr {[dict exists [lindex $rows 0 2] clock]}]
                set header "| Element | Step | Swing (mV) | VGS_off (mV) | Errors | VBN (mV) | Tail (uA) | Bias error (mV) |"
                set rule "| --- | --- | --- | --- | --- | --- | --- | --- |"
                if {$divider} {
                    set clock [dict get [lindex $rows 0 2] clock]
                    append header [format " Divider at %g MHz, swing (mV) | Divider errors |" $clock]
                    append rule " --- | --- |"
                }
                lappend lines "### $corner" "" $header $rule
                foreach row $rows {
                    lassign $row variant number figures
                    set cells [list $variant $number [format %.1f [dict get $figures swing]] \
                        [format %.1f [dict get $figures vgs_off]] [format %d [expr {int([dict get $figures errors])}]] \
                        [format %.1f [dict get $figures vbn]] [format %.1f [dict get $figures tail]] \
                        [format %.2f [dict get $figures bias_error]]]
                    if {$divider} {
                        if {[dict exists $figures divider_swing]} {
                            lappend cells [format %.1f [dict get $figures divider_swing]] \
                                [format %d [expr {int([dict get $figures divider_errors])}]]
                        } else {
                            lappend cells - -
                        }
                    }
                    lappend lines "| [join $cells { | }] |"
                }
                lappend lines ""
            }
        }
        return [join $lines \n]
    }

    # the signoff sim of the study, without its job count and folder
    proc study_command {} {
        variable study_cells
        variable study_corners
        list signoff sim signoff/tid.toml {*}[lmap cell $study_cells {string cat tid_ $cell}] \
            --corner [join $study_corners ,]
    }

    # doc/tid.md from build/tid
    proc write_report {} {
        variable root
        set text [report [file join $root build tid] [join [study_command]]]
        set fd [open [file join $root doc tid.md] w]
        puts $fd $text
        close $fd
    }

    # the study: every cell at every corner with both elements through one signoff sim, then the report
    proc study {} {
        variable root
        set jobs [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0 ?
            $::env(JOBS) : [exec nproc]}]
        set command [study_command]
        set here [pwd]
        cd $root
        try {
            set pipe [open "|[list env TID_VARIANTS=gate\ resistor {*}$command -j $jobs --out [file join build tid] 2>@1]"]
            set lines {}
            while {[gets $pipe line] >= 0} {
                puts $line
                lappend lines $line
            }
            set code 0
            if {[catch {close $pipe} problem options]} {
                set code [lindex [dict get $options -errorcode] end]
            }
        } finally {
            cd $here
        }
        study_outcome $command $code $lines
        write_report
    }

    # A study whose signoff sim exits 1 only because rows are missed still gets its report, which
    # fails on any missing or incomplete log. Any other failure stops the study.
    proc study_outcome {command code lines} {
        if {$code == 0} {
            return
        }
        if {$code == 1 && [lsearch -regexp $lines {^row \S+, missed: }] >= 0} {
            return
        }
        error "tid: [join $command] failed with exit code $code"
    }

    proc main {arguments} {
        set usage "usage: tclsh tools/tid.tcl bench CELL ?VARIANT ...? | study | report"
        lassign $arguments command cell
        switch -- $command {
            bench {
                if {[llength $arguments] < 2} {
                    error $usage
                }
                # The study asks for both elements through TID_VARIANTS, and the rows need the
                # gate-controlled one alone.
                set variants [lrange $arguments 2 end]
                if {[llength $variants] == 0 && [info exists ::env(TID_VARIANTS)]} {
                    set variants $::env(TID_VARIANTS)
                }
                if {[llength $variants] == 0} {
                    set variants gate
                }
                bench $cell $variants
            }
            study {
                study
            }
            report {
                write_report
            }
            default {
                error $usage
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tid::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
