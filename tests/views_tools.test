namespace eval views_tools_test {
    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests views_tools]

    # The tools make their own namespaces, so they are sourced at the global level.
    foreach tool {measure datasheet verilog} {
        namespace eval :: [list source [file join $::root tools $tool.tcl]]
    }

    proc case {name} {
        variable cases
        measured::read_table [file join $cases measured_$name.csv]
    }

    proc cases {} {
        dict create tt [case tt] ss [case ss] ss_cold [case ss_cold]
    }

    proc latch_cases {} {
        dict create tt [case lat_tt] ss [case lat_ss] ss_cold [case lat_ss_cold]
    }

    variable run {
        version {signoff 1.6c}
        commands {
            {signoff sim signoff/polder.toml dc_cmlbuf_x1 --corner tt}
            {signoff sim signoff/polder.toml speed_cmlbuf_x1 --corner tt}
        }
    }
    variable latch_run {
        version {signoff 1.6c}
        commands {
            {signoff sim signoff/polder.toml dc_cmllat_x1 --corner tt}
            {signoff sim signoff/polder.toml speed_cmllat_x1 --corner tt}
        }
    }
    variable conditions {
        tt {name tt process tt vdd 1.2 temp 25}
        ss {name ss process ss vdd 1.08 temp 125}
        ss_cold {name ss_cold process ss vdd 1.08 temp -40}
    }

    # a measured folder of case tables, keyed by corner
    proc folder {name tables} {
        variable cases
        variable scratch
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir $folder
        dict for {corner table} $tables {
            file copy [file join $cases measured_$table.csv] [file join $folder $corner.csv]
        }
        set fd [open [file join $folder run.txt] w]
        puts $fd "signoff 1.6c\nsignoff sim signoff/polder.toml dc_cmlbuf_x1 --corner tt"
        close $fd
        return $folder
    }

    # both writers on a folder, each with its error and whether it wrote a file
    proc both_writers {measured {cell cmlbuf_x1}} {
        set out [file join $measured out]
        set results {}
        foreach {tool command file} [list \
                datasheet [list datasheet::write $cell $measured [file join $::root lef $cell.lef] \
                    [file join $::root signoff polder.limits.toml] $out] $cell.md \
                verilog [list verilog::write $cell $measured $out] $cell.v] {
            set failed [catch $command problem]
            lappend results $tool $failed [file tail $problem] [file exists [file join $out $file]]
        }
        return $results
    }

    variable speed_figures {
        delay_ps ps delay_fo1_ps ps rise_ps ps fall_ps ps rise_fo1_ps ps fall_fo1_ps ps
        current_ua uA
    }

    variable speed_log {
rise4               =  1.563834e-09 targ=  1.125402e-08 trig=  9.690181e-09
current             =  2.273203e-04 from=  8.500000e-09 to=  1.650300e-08
delay_ps = 1563.83
delay_fo1_ps = 636.732
rise_ps = 1563.83
fall_ps = 1486.98
rise_fo1_ps = 636.732
fall_fo1_ps = 636.609
current_ua = 227.32
    }

    proc speed {log} {
        variable speed_figures
        measure::figures speed_cmlbuf_x1 $speed_figures $log
    }

    # figures from a bench log
    ::test views-measure-figures {each listed figure of a log becomes one row with its unit, in the listed order} -body {
        measure::csv [speed $views_tools_test::speed_log]
    } -result {bench,figure,value,unit
speed_cmlbuf_x1,delay_ps,1563.83,ps
speed_cmlbuf_x1,delay_fo1_ps,636.732,ps
speed_cmlbuf_x1,rise_ps,1563.83,ps
speed_cmlbuf_x1,fall_ps,1486.98,ps
speed_cmlbuf_x1,rise_fo1_ps,636.732,ps
speed_cmlbuf_x1,fall_fo1_ps,636.609,ps
speed_cmlbuf_x1,current_ua,227.32,uA
}

    ::test views-measure-missing {a log without current_ua fails} -body {
        list [catch {speed [regsub -line {^current_ua = .*$} $views_tools_test::speed_log {}]} problem] $problem
    } -result {1 {speed_cmlbuf_x1 printed no current_ua}}

    ::test views-measure-garbled {a log with a garbled or non-finite delay fails} -body {
        set results {}
        foreach value {1563.8x nan inf {}} {
            set log [regsub -line {^delay_ps = .*$} $views_tools_test::speed_log "delay_ps = $value"]
            lappend results [catch {speed $log} problem] $problem
        }
        set results
    } -result {1 {speed_cmlbuf_x1 printed delay_ps as '1563.8x', which is not a number} 1 {speed_cmlbuf_x1 printed delay_ps as 'nan', which is not a number} 1 {speed_cmlbuf_x1 printed delay_ps as 'inf', which is not a number} 1 {speed_cmlbuf_x1 printed delay_ps as '', which is not a number}}

    ::test views-measure-repeated {a figure printed twice but listed once fails, and one listed twice takes both values} -body {
        set twice "$views_tools_test::speed_log\ncurrent_ua = 230.1\n"
        list [catch {speed $twice} problem] $problem \
            [measure::figures bias {tail_ua uA tail_ua uA startup_errors {}} \
                "tail_ua = 181.2\ntail_ua = 179.9\nstartup_errors = 0\n"]
    } -result {1 {speed_cmlbuf_x1 printed current_ua 2 times, expected 1} {{bias tail_ua 181.2 uA} {bias tail_ua 179.9 uA} {bias startup_errors 0 {}}}}

    ::test views-measure-failed-run {a failed signoff run fails the tool and leaves no table} -setup {
        set saved [list $measure::root $measure::signoff]
        set measure::root [file join $views_tools_test::scratch failed_run]
        file delete -force $measure::root
        set measure::signoff [list sh -c {if [ "$1" = --version ]; then echo "signoff 0.0"; else exit 1; fi} signoff]
    } -body {
        list [catch {measure::run cmlbuf_x1 {tt}} problem] $problem \
            [glob -nocomplain -directory [file join $measure::root build measured cmlbuf_x1] *]
    } -cleanup {
        lassign $saved measure::root measure::signoff
    } -result {1 {signoff sim of dc_cmlbuf_x1, speed_cmlbuf_x1 at tt failed} {}}

    ::test views-measure-corners {the rate, hardened and step benches run at ss_cold, every other bench at each asked corner} -body {
        list [measure::bench_corners hardened_cmllat_x1 {tt ss ss_cold}] [measure::bench_corners step_cmlbuf_x1 {ss}] \
            [measure::bench_corners rate_cmlbuf_x1 {tt ss ss_cold}] \
            [measure::bench_corners speed_cmlbuf_x1 {tt ss ss_cold}] [measure::bench_corners dc_cmllat_x1 {ss_cold tt}]
    } -result {ss_cold {} ss_cold {tt ss ss_cold} {ss_cold tt}}

    variable latch_log {
track_rise          =  1.612800e-09 targ=  3.642800e-09 trig=  2.030000e-09
track_fall          =  1.540200e-09 targ=  2.157020e-08 trig=  2.003000e-08
clk_q_rise          =  1.388400e-09 targ=  3.943840e-08 trig=  3.805000e-08
clk_q_fall          =  1.301700e-09 targ=  5.735170e-08 trig=  5.605000e-08
current             =  2.315600e-04 from=  0.000000e+00 to=  6.200000e-08
delay_ps = 1612.8
clk_q_ps = 1388.4
track_rise_ps = 1612.8
track_fall_ps = 1540.2
clk_q_rise_ps = 1388.4
clk_q_fall_ps = 1301.7
current_ua = 231.56
search at 300 MHz: 6 crossings in the window with period deviation 0.0031 and swing 512.4 mV
crossing            =  2.508363e-08
out_top             =  9.236712e-01 at=  3.360606e-08
search at 400 MHz: 4 crossings in the window with period deviation 1 and swing 0 mV
search at 350 MHz: 6 crossings in the window with period deviation 0.0087 and swing 471.9 mV
search at 375 MHz: 6 crossings in the window with period deviation 0.0112 and swing 455.2 mV
toggle_ghz = 0.375
    }

    proc latch_speed {log} {
        measure::figures speed_cmllat_x1 [dict get [measure::benches_of cmllat_x1] speed_cmllat_x1] $log
    }

    ::test views-measure-latch {the latch's figures are read past the bench's meas and search lines} -body {
        measure::csv [latch_speed $views_tools_test::latch_log]
    } -result {bench,figure,value,unit
speed_cmllat_x1,delay_ps,1612.8,ps
speed_cmllat_x1,track_rise_ps,1612.8,ps
speed_cmllat_x1,track_fall_ps,1540.2,ps
speed_cmllat_x1,clk_q_ps,1388.4,ps
speed_cmllat_x1,clk_q_rise_ps,1388.4,ps
speed_cmllat_x1,clk_q_fall_ps,1301.7,ps
speed_cmllat_x1,current_ua,231.56,uA
speed_cmllat_x1,toggle_ghz,0.375,GHz
}

    # A search that never divided prints no toggle_ghz.
    ::test views-measure-latch-no-toggle {a latch log without toggle_ghz fails} -body {
        list [catch {latch_speed [regsub -line {^toggle_ghz = .*$} $views_tools_test::latch_log {}]} problem] $problem
    } -result {1 {speed_cmllat_x1 printed no toggle_ghz}}

    # tables that the writers refuse
    ::test views-table-missing-column {a table with a row of three fields stops both writers before they write} -body {
        both_writers [folder missing_column {tt tt ss missing_column ss_cold ss_cold}]
    } -result {datasheet 1 {ss.csv line 6: 3 fields, expected 4 (bench,figure,value,unit)} 0 verilog 1 {ss.csv line 6: 3 fields, expected 4 (bench,figure,value,unit)} 0}

    ::test views-table-garbled {a table with a garbled delay stops both writers before they write} -body {
        both_writers [folder garbled {tt tt ss garbled ss_cold ss_cold}]
    } -result {datasheet 1 {ss.csv line 6: speed_cmlbuf_x1 rise_ps is not a number: '17O2.3'} 0 verilog 1 {ss.csv line 6: speed_cmlbuf_x1 rise_ps is not a number: '17O2.3'} 0}

    ::test views-table-missing-corner {the Verilog writer without an ss_cold table fails} -body {
        list [catch {verilog::model cmlbuf_x1 [dict create tt [case tt] ss [case ss]] test} problem] $problem
    } -result {1 {no measured table at ss_cold}}

    ::test views-table-latch-missing {a latch table without clk_q_fall_ps stops both writers before they write} -body {
        both_writers [folder lat_missing {tt lat_tt ss lat_missing ss_cold lat_ss_cold}] cmllat_x1
    } -result {datasheet 1 {no speed_cmllat_x1 clk_q_fall_ps in the measured table} 0 verilog 1 {no speed_cmllat_x1 clk_q_fall_ps in the measured table} 0}

    ::test views-table-latch-no-toggle {a latch table without toggle_ghz stops the datasheet, and the Verilog is still written} -body {
        both_writers [folder lat_no_toggle {tt lat_no_toggle ss lat_ss ss_cold lat_ss_cold}] cmllat_x1
    } -result {datasheet 1 {no speed_cmllat_x1 toggle_ghz in the measured table} 0 verilog 0 {} 1}

    ::test views-table-no-hardened {a buffer table without hardened_gbps at ss_cold stops the datasheet, and the Verilog is still written} -body {
        both_writers [folder no_hardened {tt tt ss ss ss_cold no_hardened}]
    } -result {datasheet 1 {no hardened_cmlbuf_x1 hardened_gbps in the measured table} 0 verilog 0 {} 1}

    ::test views-table-latch-no-hardened {a latch table without hardened_ghz at ss_cold stops the datasheet, and the Verilog is still written} -body {
        both_writers [folder lat_no_hardened {tt lat_tt ss lat_ss ss_cold lat_no_hardened}] cmllat_x1
    } -result {datasheet 1 {no hardened_cmllat_x1 hardened_ghz in the measured table} 0 verilog 0 {} 1}

    # the slow corner
    # The rising edge is slower at ss and the falling edge at ss_cold, and the ss_cold table lists its rows in reverse.
    ::test views-worst-both-orders {the worst of two unequal arcs is picked with the corners in either order} -body {
        set tables [cases]
        set results {}
        foreach corners {{ss ss_cold} {ss_cold ss}} {
            foreach figure {rise_ps fall_ps} {
                lappend results [measured::worst $tables $corners speed_cmlbuf_x1 $figure]
            }
        }
        set results
    } -result {1702.3 1561.6 1702.3 1561.6}

    ::test views-verilog-table-order {the model is the same whichever order the tables are read in} -body {
        set forward [cases]
        set backward [dict create ss_cold [case ss_cold] ss [case ss] tt [case tt]]
        expr {[verilog::model cmlbuf_x1 $forward test] eq [verilog::model cmlbuf_x1 $backward test]}
    } -result 1

    # writers on the case tables
    ::test views-verilog-text {the Verilog writer on the case tables} -body {
        verilog::model cmlbuf_x1 [cases] "tools/verilog.tcl from tests/cases"
    } -result {// generated by tools/verilog.tcl from tests/cases; edit the tool or the benches, not this file
`timescale 1ns / 1ps

module cmlbuf_x1 (A, A_N, Y, Y_N, VBN, VDD, VSS);
  input A, A_N;
  output Y, Y_N;
  inout VBN, VDD, VSS;

  assign Y = A;
  assign Y_N = !A;

  // differential delays with a fanout of four, the greater of ss and ss_cold
  specify
    (A => Y) = (1.702, 1.562);
    (A => Y_N) = (1.562, 1.702);
    (A_N => Y) = (1.702, 1.562);
    (A_N => Y_N) = (1.562, 1.702);
  endspecify
endmodule
}

    ::test views-significant {three significant figures on either side of each rounding edge, of any size and sign} -body {
        lmap value {1334.99 1335.0 1331.46 906.429 99.949 99.95 0.012345 -1331.46 0 244.847 999.6} {
            measured::significant $value 3
        }
    } -result {1330 1340 1330 906 99.9 100 0.0123 -1330 0 245 1000}

    ::test views-significant-refused {a garbled value or count of figures fails} -body {
        set messages {}
        foreach {value count} {13x1 3 1331 0 nan 3} {
            catch {measured::significant $value $count} message
            lappend messages $message
        }
        join $messages \n
    } -result {'13x1' to '3' significant figures
'1331' to '0' significant figures
'nan' to '3' significant figures}

    ::test views-datasheet-text {the datasheet writer on the case tables} -body {
        datasheet::page cmlbuf_x1 [cases] {42.720 26.880} $views_tools_test::run $views_tools_test::conditions \
            "tools/datasheet.tcl from tests/cases"
    } -result [subst -nocommands -novariables {<!-- generated by tools/datasheet.tcl from tests/cases; edit the tool or the benches, not this file -->
# cmlbuf_x1

cmlbuf_x1 is a CML buffer (Y = A, Y_N = !A) with the differential input A, A_N and the differential output Y, Y_N. Its tail and level-shifter sinks take their bias from VBN, which a cmlbias drives. The cell is 42.72 um wide and 26.88 um high, an area of 1148.31 um\u00b2.

## Characteristics

The figures were measured on the extracted netlist, with a cmlbias on VBN and a cmlbuf_x1 as the driver.

| Figure | tt | ss | ss_cold | Unit |
| --- | --- | --- | --- | --- |
| Output swing, single-ended | 713 | 678 | 707 | mV |
| VGS_off margin | 59 | 51 | 0 | mV |
| Supply current | 227 | 191 | 204 | uA |
| Highest data rate, at least | - | - | 191 | Mb/s |
| Hardened data rate, at least | - | - | 158 | Mb/s |

The swing is the smaller of the two outputs' swings between the static input states. The VGS_off margin is how far the highest off-side VGS of any pair stays below 0 V in either input state. The supply current is the mean current into VDD over one period of a 62.5 MHz clock, with a fanout of four, given to three significant figures. The highest data rate is that of a PRBS-7 pattern at which, with a fanout of four, the lowest high level of each output still stands 450 mV above its highest low level at the centre of every bit. The hardened data rate is the highest rate of a PRBS-7 pattern at which every pair of a chain of four cmlbuf_x1 and of the cmlbuf_x1 after it, each with a fanout of four, has VGS_off at or below 0 V by the end of every bit. Above it the rule does not hold at the end of every bit, so leakage that dose opens in the off-side devices is not turned off. Both are found by bisection on the logarithm of the rate, to 1.6% and 3.3%, and each states the highest rate that passed. The hardened data rate is a nominal figure, because the kit's mismatch models are not applied to it. Both rates are measured at ss_cold only.

## Delay

Delays are given in ps, to three significant figures, from the crossing of the input pair to the crossing of the output pair, with one or four cmlbuf_x1 inputs as the load. The cmlbuf_x1 that drives the input pair has the same fanout, as in a chain of equal stages. An output pair switches as one, so each rising output has its complement falling at the same instant.

| Arc | Output edge | Fanout | tt | ss | ss_cold |
| --- | --- | --- | --- | --- | --- |
| A to Y | rise | 1 | 640 | 711 | 679 |
| A to Y | fall | 1 | 634 | 707 | 682 |
| A to Y | rise | 4 | 1560 | 1700 | 1630 |
| A to Y | fall | 4 | 1490 | 1500 | 1560 |
| A to Y_N | rise | 1 | 634 | 707 | 682 |
| A to Y_N | fall | 1 | 640 | 711 | 679 |
| A to Y_N | rise | 4 | 1490 | 1500 | 1560 |
| A to Y_N | fall | 4 | 1560 | 1700 | 1630 |
| A_N to Y | rise | 1 | 640 | 711 | 679 |
| A_N to Y | fall | 1 | 634 | 707 | 682 |
| A_N to Y | rise | 4 | 1560 | 1700 | 1630 |
| A_N to Y | fall | 4 | 1490 | 1500 | 1560 |
| A_N to Y_N | rise | 1 | 634 | 707 | 682 |
| A_N to Y_N | fall | 1 | 640 | 711 | 679 |
| A_N to Y_N | rise | 4 | 1490 | 1500 | 1560 |
| A_N to Y_N | fall | 4 | 1560 | 1700 | 1630 |

## Measurement

The corners are tt (tt, 1.20 V, 25 C), ss (ss, 1.08 V, 125 C) and ss_cold (ss, 1.08 V, -40 C). tools/measure.tcl made the table with signoff 1.6c, through these runs:

    signoff sim signoff/polder.toml dc_cmlbuf_x1 --corner tt
    signoff sim signoff/polder.toml speed_cmlbuf_x1 --corner tt
}]

    ::test views-datasheet-inputs {the area comes from the LEF's SIZE and the corners from the limits file} -body {
        set conditions [datasheet::corner_conditions [file join $::root signoff polder.limits.toml]]
        list [datasheet::lef_size [file join $::root lef cmlbuf_x1.lef] cmlbuf_x1] \
            [datasheet::condition_text ss_cold $conditions]
    } -result {{42.720 26.880} {ss_cold (ss, 1.08 V, -40 C)}}

    # the latch on its case tables
    # D to Q is slower rising at ss and falling at ss_cold, CK to Q the other way round.
    ::test views-verilog-latch-text {the Verilog writer on the latch's case tables} -body {
        verilog::model cmllat_x1 [latch_cases] "tools/verilog.tcl from tests/cases"
    } -result {// generated by tools/verilog.tcl from tests/cases; edit the tool or the benches, not this file
`timescale 1ns / 1ps

module cmllat_x1 (D, D_N, CK, CK_N, Q, Q_N, VBN, VDD, VSS);
  input D, D_N, CK, CK_N;
  output Q, Q_N;
  inout VBN, VDD, VSS;
  reg Q;

  always @(CK or D)
    if (CK)
      Q <= D;

  assign Q_N = !Q;

  // differential delays with a fanout of four, the greater of ss and ss_cold
  // D and CK are each driven by a cmlbuf_x1 that carries no other load and is
  // steered by ideal edges. A driver with a larger fanout gives longer delays.
  specify
    (D => Q) = (1.751, 1.655);
    (D => Q_N) = (1.655, 1.751);
    (D_N => Q) = (1.751, 1.655);
    (D_N => Q_N) = (1.655, 1.751);
    (posedge CK => (Q : D)) = (1.503, 1.421);
    (posedge CK => (Q_N : D)) = (1.421, 1.503);
  endspecify
endmodule
}

    ::test views-datasheet-latch-text {the datasheet writer on the latch's case tables} -body {
        datasheet::page cmllat_x1 [latch_cases] {75.360 26.880} $views_tools_test::latch_run \
            $views_tools_test::conditions "tools/datasheet.tcl from tests/cases"
    } -result [subst -nocommands -novariables {<!-- generated by tools/datasheet.tcl from tests/cases; edit the tool or the benches, not this file -->
# cmllat_x1

cmllat_x1 is a CML latch (Q = D while CK is high, Q_N = !Q) with the differential inputs D, D_N and CK, CK_N and the differential output Q, Q_N. Its tail and level-shifter sinks take their bias from VBN, which a cmlbias drives. The cell is 75.36 um wide and 26.88 um high, an area of 2025.68 um\u00b2.

## Characteristics

The figures were measured on the extracted netlist, with a cmlbias on VBN and a cmlbuf_x1 driving each input pair, whose inputs are steered by ideal sources at VDD and VDD - 0.8 V. A clock driver fed by another CML cell leaves the clock pair a smaller margin.

| Figure | tt | ss | ss_cold | Unit |
| --- | --- | --- | --- | --- |
| Output swing, single-ended | 702 | 668 | 695 | mV |
| VGS_off margin | 41 | 34 | 13 | mV |
| Supply current | 232 | 194 | 208 | uA |
| Highest toggle clock, at least | 375 | 325 | 350 | MHz |
| Hardened toggle clock, at least | - | - | 55 | MHz |

The swing is the smaller of the two outputs' swings between the static states, in track and in hold with either stored value. The VGS_off margin is how far the highest off-side VGS of any pair stays below 0 V in the same states. The supply current is the mean current into the latch's own VDD while it tracks and holds both values, with a fanout of four, given to three significant figures. The toggle clock is the highest clock at which two latches, clocked in antiphase through a cmlbuf_x1 each from a clock that another cmlbuf_x1 shapes, still divide by two with both outputs swinging 450 mV. The hardened toggle clock is the highest clock at which every pair of both latches, of both clock drivers and of the cmlbuf_x1 after the second latch has VGS_off at or below 0 V at the end of every half period. Above it the rule does not hold at the end of every half period, so leakage that dose opens in the off-side devices is not turned off. Both are found by bisection on the logarithm of the clock, to 1.6% and 3.3%, and each states the highest clock that passed. The hardened toggle clock is a nominal figure, because the kit's mismatch models are not applied to it, and it is measured at ss_cold only.

## Delay

Delays are given in ps, to three significant figures, to the crossing of the output pair, with four cmlbuf_x1 inputs as the load. D to Q is taken in track, while CK is high, from the crossing of the data pair. CK to Q is taken from the rising crossing of the clock pair, with D set up before it. D and CK are each driven by a cmlbuf_x1 that carries no other load and is steered by ideal edges. A driver with a larger fanout gives longer delays. An output pair switches as one, so each rising output has its complement falling at the same instant.

| Arc | Output edge | Fanout | tt | ss | ss_cold |
| --- | --- | --- | --- | --- | --- |
| D to Q | rise | 4 | 1610 | 1750 | 1700 |
| D to Q | fall | 4 | 1540 | 1580 | 1660 |
| D to Q_N | rise | 4 | 1540 | 1580 | 1660 |
| D to Q_N | fall | 4 | 1610 | 1750 | 1700 |
| D_N to Q | rise | 4 | 1610 | 1750 | 1700 |
| D_N to Q | fall | 4 | 1540 | 1580 | 1660 |
| D_N to Q_N | rise | 4 | 1540 | 1580 | 1660 |
| D_N to Q_N | fall | 4 | 1610 | 1750 | 1700 |
| CK to Q | rise | 4 | 1390 | 1470 | 1500 |
| CK to Q | fall | 4 | 1300 | 1420 | 1400 |
| CK to Q_N | rise | 4 | 1300 | 1420 | 1400 |
| CK to Q_N | fall | 4 | 1390 | 1470 | 1500 |

## Measurement

The corners are tt (tt, 1.20 V, 25 C), ss (ss, 1.08 V, 125 C) and ss_cold (ss, 1.08 V, -40 C). tools/measure.tcl made the table with signoff 1.6c, through these runs:

    signoff sim signoff/polder.toml dc_cmllat_x1 --corner tt
    signoff sim signoff/polder.toml speed_cmllat_x1 --corner tt
}]

    # hand calculation of the fanout-of-one delay at tt
    # The 420 fF bypass is large against the output node, so an edge of dy reaches Y at once and both
    # nodes charge through the load together. The shifter only sets the slow return of the level shift.
    proc hand_delay_ps {} {
        # rppd at tt: 260 Ohm a square, 6 nm wider than drawn, 35 Ohm um at each contact
        set r_load [expr {260.0 * 14.3 / 1.006 + 2 * 35.0 / 1.0}]

        # sg13_lv_nmos at tt in fF and um: tox 2.2404 nm, overlap 20.4 nm a side, junctions
        set cox [expr {3.9 * 8.854e-3 / 2.2404e-3}]
        set overlap [expr {$cox * 0.020423}]
        set junction_area 0.97636
        set junction_edge 0.025279

        # input of the load's 30 um x 0.13 um pair
        # Its channel is inverted over about half the input swing, and its gate-drain overlap sees the
        # input and the opposite drain swing, so the overlap counts three times.
        set c_input [expr {$cox * 30 * 0.13 / 2 + 3 * $overlap * 30}]

        # output node Y: extracted wiring and comb to other nets, the sink's drains and overlap, the load's input
        set wiring_y [tcl::mathop::+ 10.0059 1.3168 0.9582 0.6992 0.2973 0.1079 0.0287 0.0015]
        set c_y [expr {$wiring_y + 2.128 * $junction_area + 11.96 * $junction_edge + 11.2 * $overlap + $c_input}]

        # drain node dy: extracted wiring and comb to other nets, six drains, the pair's gate-drain
        # overlap with a Miller factor of 2
        set wiring_dy [tcl::mathop::+ 12.9963 5.0124 0.9894 0.6633 0.5902 0.2142 0.1305 0.0015]
        set c_dy [expr {$wiring_dy + 6 * (0.95 * $junction_area + 5.38 * $junction_edge) + 2 * 30 * $overlap}]

        # Ohm times fF is 1e-3 ps
        expr {0.69 * $r_load * ($c_dy + $c_y) * 1e-3}
    }

    proc agrees {hand measured} {
        expr {$hand / $measured <= 1.4 && $measured / $hand <= 1.4}
    }

    proc measured_fo1 {} {
        set table [measured::read_table [file join $::root build measured cmlbuf_x1 tt.csv]]
        measured::value $table speed_cmlbuf_x1 delay_fo1_ps
    }

    ::test views-hand-delay {the measured fanout-of-one delay at tt is within 40% of the hand calculation} -body {
        set measured [measured_fo1]
        set hand [hand_delay_ps]
        expr {[agrees $hand $measured] ? "agrees" : [format "hand %.0f ps against measured %.0f ps" $hand $measured]}
    } -result agrees

    ::test views-hand-delay-factor-two {the comparison fails a measured delay twice or half as large} -body {
        set measured [measured_fo1]
        set hand [hand_delay_ps]
        list [format %.0f $hand] [agrees $hand [expr {2 * $measured}]] [agrees $hand [expr {$measured / 2}]]
    } -result {321 0 0}

    # last step of a search, from the band and step count of its bench
    ::test datasheet-last-step {the last step of each search follows its band and step count} -body {
        variable cases
        set steps [list [datasheet::last_step [file join $cases search_band.sp]]]
        foreach bench {rate_cmlbuf_x1 hardened_cmlbuf_x1 speed_cmllat_x1 hardened_cmllat_x1} {
            lappend steps [datasheet::last_step [file join $::root benches $bench.sp]]
        }
        set steps
    } -result {1.6% 1.6% 3.3% 1.6% 3.3%}

    ::test datasheet-last-step-one-step {a band of a factor of 4 in one step leaves a last step of 100%} -body {
        set path [file join $::root build tests views_tools one_step.sp]
        file mkdir [file dirname $path]
        set fd [open $path w]
        puts $fd "one step\nlet low = 1e6\nlet high = 4e6\nlet steps = 1"
        close $fd
        datasheet::last_step $path
    } -result {100.0%}

    ::test datasheet-last-step-refused {a bench without a step count, with two lower ends, a garbled end or swapped ends is refused} -body {
        variable cases
        set messages {}
        foreach case {search_no_steps search_two_lows search_garbled search_reversed no_such_search} {
            catch {datasheet::last_step [file join $cases $case.sp]} message
            lappend messages [regsub {^.*/} $message {}]
        }
        join $messages \n
    } -result {search_no_steps.sp: 0 lines set steps, not one
search_two_lows.sp: 2 lines set low, not one
search_garbled.sp: high is '480MHz', which is not a number
search_reversed.sp: 480e6 to 60e6 in 7 steps is not a bisection band
no_such_search.sp": no such file or directory}
}
