namespace eval sizing_test {
    variable driver [file join $::root benches sizing]
    variable scratch [file join $::root build tests sizing]
    file mkdir $scratch

    proc python {expression} {
        variable driver
        exec python3 -c "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport sizing\nprint($expression)" $driver
    }

    ::test sizing-worst-vgs-off {the greatest VGS_off is the worst, in either order} -body {
        python {sizing.worst('vgs_off', [-0.012, -0.031]), sizing.worst('vgs_off', [-0.031, -0.012])}
    } -result {-0.012 -0.012}

    ::test sizing-worst-swing {the least swing is the worst, in either order} -body {
        python {sizing.worst('swing', [0.62, 0.71]), sizing.worst('swing', [0.71, 0.62])}
    } -result {0.62 0.62}

    ::test sizing-worst-margin {the least margin is the worst, in either order} -body {
        python {sizing.worst('margin', [0.071, 0.048]), sizing.worst('margin', [0.048, 0.071])}
    } -result {0.048 0.048}

    ::test sizing-worst-delay {the greatest delay is the worst, in either order} -body {
        python {sizing.worst('delay', [5.3e-10, 1.7e-09]), sizing.worst('delay', [1.7e-09, 5.3e-10])}
    } -result {1.7e-09 1.7e-09}

    ::test sizing-worst-kind {a figure without a worst sense fails} -body {
        list [catch {python {sizing.worst('current', [1, 2])}} message] $message
    } -match glob -result {1 {*current is not a figure with a worst value*}}

    ::test sizing-read {a result line reads as state, figure and value} -body {
        python {sizing.read_figures('Doing analysis\nsizing 2 swing_buf 7.01E-01\n')}
    } -result {{'swing_buf': {2: 0.701}}}

    ::test sizing-read-garbled {a garbled value fails and does not read as zero} -body {
        list [catch {python {sizing.read_figures('sizing 1 swing_buf 0.7O1\n')}} message] $message
    } -match glob -result {1 {*garbled result on line 1*}}

    ::test sizing-read-empty {a result without its value fails} -body {
        list [catch {python {sizing.read_figures('sizing 1 vgs_off_buf \n')}} message] $message
    } -match glob -result {1 {*garbled result on line 1*}}

    ::test sizing-read-nan {a value that is not a number fails} -body {
        list [catch {python {sizing.read_figures('sizing 3 tail_margin_buf nan\n')}} message] $message
    } -match glob -result {1 {*garbled result on line 1*}}

    ::test sizing-read-meas {a failed measurement fails, because it leaves the previous value behind} -body {
        list [catch {python {sizing.read_figures(' meas tran tail_at find tail at=29n failed!\n')}} message] $message
    } -match glob -result {1 {*ngspice reported a problem on line 1*}}

    ::test sizing-driver-garbled {the driver stops on a garbled ngspice line and writes no document} -setup {
        variable scratch
        set fake [file join $scratch ngspice]
        set fd [open $fake w]
        puts $fd "#!/bin/sh\necho 'sizing 1 vgs_off_buf -4.2e-02'\necho 'sizing 1 swing_buf 0.7O1'"
        close $fd
        file attributes $fake -permissions 0755
        set output [file join $scratch sizing.md]
        file delete $output
        set path $::env(PATH)
        set ::env(PATH) "$scratch:$path"
    } -body {
        variable driver
        set status [catch {exec python3 [file join $driver sizing.py] --jobs 1 \
            --work [file join $scratch work] --output $output} message]
        list $status [file exists $output] $message
    } -cleanup {
        set ::env(PATH) $path
    } -match glob -result {1 0 {*garbled result on line 2*}}
}
