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
}
