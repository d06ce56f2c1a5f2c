namespace eval bypass_test {
    variable cases [file join $::root tests cases]

    # exit status and output of benches/bypass.py on a case
    proc run {case args} {
        variable cases
        set command [list [polder::python] [file join $::root benches bypass.py] [file join $cases $case] {*}$args]
        set code 0
        if {[catch {exec {*}$command 2>@1} output options]} {
            set code [lindex [dict get $options -errorcode] end]
            regsub {\nchild process exited abnormally$} $output {} output
        }
        return [list $code [string trim $output]]
    }

    ::test bypass-sides {pieces of a net add up, and the least, greatest and cross couplings are printed} -body {
        run bypass_sides.spice cmlbuf_x1 dy:Y dy_n:Y_N
    } -result {0 {bypass_min_ff = 300.000
bypass_max_ff = 410.000
cross_ff = 3.000}}

    ::test bypass-swapped {the same couplings on swapped sides give the same figures} -body {
        run bypass_swapped.spice cmlbuf_x1 dy:Y dy_n:Y_N
    } -result {0 {bypass_min_ff = 300.000
bypass_max_ff = 410.000
cross_ff = 3.000}}

    ::test bypass-garbled {a capacitor value that is no number fails} -body {
        run bypass_garbled.spice cmlbuf_x1 dy:Y dy_n:Y_N
    } -result {1 {bypass: capacitor value four is not a number}}

    ::test bypass-no-net {a drain net missing from the netlist fails} -body {
        run bypass_no_net.spice cmlbuf_x1 dy:Y dy_n:Y_N
    } -result {1 {bypass: cmlbuf_x1 has no net dy_n}}

    ::test bypass-truncated {a subcircuit without its .ends fails} -body {
        run bypass_truncated.spice cmlbuf_x1 dy:Y dy_n:Y_N
    } -result {1 {bypass: the netlist has no complete subcircuit cmlbuf_x1}}

    ::test bypass-missing {a missing netlist fails} -body {
        lassign [run no_such.spice cmlbuf_x1 dy:Y dy_n:Y_N] code output
        list $code [string match {bypass: *No such file*} $output]
    } -result {1 1}

    ::test bypass-other-cell {a netlist without the named cell fails} -body {
        run bypass_sides.spice cmllat_x1 dq:Q dq_n:Q_N
    } -result {1 {bypass: the netlist has no complete subcircuit cmllat_x1}}

    # bounds of a coupling row, {min max}, from the spec rows of signoff/polder.toml
    proc bounds {row} {
        set fd [open [file join $::root signoff polder.toml]]
        set text [read $fd]
        close $fd
        set found {}
        foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
            if {![regexp -line "^name = \"$row\"\$" $block]} {
                continue
            }
            foreach key {min max} {
                if {[regexp -line "^$key = (\\S+)\$" $block -> value]} {
                    lappend found $key $value
                }
            }
        }
        return $found
    }

    # The rows are written by hand, so they are held to the comb that each cell draws.
    ::test bypass-rows-drawn {each coupling row lies 10% either side of the bypass that the cell draws} -body {
        set wrong {}
        foreach {family cell} {cmlbuf cmlbuf_x1 cmlbuf cmlbuf_x1_ng cmllat cmllat_x1 cmllat cmllat_x1_ng} {
            set drawn [dict get [polder::family::${family}_sizes 1] bypass ff]
            set expected [list min [expr {0.9 * $drawn}] max [expr {1.1 * $drawn}]]
            set rows [concat [bounds ${cell}_bypass] [bounds ${cell}_bypass_max]]
            if {[llength $rows] != 4} {
                lappend wrong "$cell: rows $rows"
                continue
            }
            foreach key {min max} {
                if {abs([dict get $rows $key] - [dict get $expected $key]) > 1e-6} {
                    lappend wrong "$cell: $key [dict get $rows $key], drawn $drawn fF"
                }
            }
        }
        set wrong
    } -result {}
}
