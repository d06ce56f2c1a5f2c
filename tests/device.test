namespace eval device_test {
    proc scratch {} {
        load polder_device_test
        select top cell
        catch {delete}
        erase *
    }

    ::test device-unknown {an unknown device fails} -body {
        scratch
        list [catch {polder::device nokit_nmos -w 2} message] $message
    } -match glob -result {1 {*unknown device nokit_nmos*}}

    ::test device-nmos {an NMOS of two fingers places with its straps} -body {
        scratch
        set device [polder::device sg13_lv_nmos -w 2 -l 0.13 -nf 2 -at {1 2}]
        list [dict get $device box] [dict get $device nf]
    } -result {{1.000 2.000 2.320 4.550} 2}

    ::test device-nmos-narrow {an NMOS finger 10 nm under the kit's minimum width fails} -body {
        scratch
        list [catch {polder::device sg13_lv_nmos -w 0.14} message] $message
    } -match glob -result {1 {*below the kit's minimum of 0.15 um*}}

    ::test device-pmos-short {a PMOS 10 nm under the kit's minimum length fails} -body {
        scratch
        list [catch {polder::device sg13_lv_pmos -w 2 -l 0.12} message] $message
    } -match glob -result {1 {*below the kit's minimum of 0.13 um*}}

    ::test device-strap-limit {a finger too narrow for two straps fails, one wide enough passes} -body {
        scratch
        set narrow [catch {polder::device sg13_lv_nmos -w 1.0 -nf 2} message]
        set wide [catch {polder::device sg13_lv_nmos -w 1.05 -nf 2}]
        list $narrow $wide $message
    } -match glob -result {1 0 {*too narrow for separate source and drain straps*}}

    ::test device-rppd-narrow {an rppd 10 nm under the kit's minimum width fails} -body {
        scratch
        list [catch {polder::device rppd -w 0.49 -l 5} message] $message
    } -match glob -result {1 {*below the kit's minimum of 0.50 um*}}

    ::test device-rppd {an rppd places with a terminal at each end} -body {
        scratch
        set device [polder::device rppd -w 0.5 -l 5 -at {0 0}]
        list [dict get $device t1] [dict get $device t2]
    } -result {{0.250 5.670} {0.250 0.190}}

    ::test device-fingers {a finger count of zero fails} -body {
        scratch
        list [catch {polder::device sg13_lv_nmos -w 2 -nf 0} message] $message
    } -match glob -result {1 {*finger count 0*}}

    ::test device-garbled {a width that is no number fails} -body {
        scratch
        list [catch {polder::device sg13_lv_nmos -w 2u} message] $message
    } -match glob -result {1 {*not a positive number*}}

    ::test device-option {an unknown option fails} -body {
        scratch
        list [catch {polder::device sg13_lv_nmos -width 2} message] $message
    } -match glob -result {1 {*option -width is unknown*}}
}
