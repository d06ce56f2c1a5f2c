namespace eval spec_test {
    variable cases [file join $::root tests cases]
    variable good [file join $::root spec template.json]

    proc try {file} {
        set result [catch {polder::spec::load $file} message]
        polder::spec::load $spec_test::good
        return [list $result $message]
    }

    ::test spec-good {the project's template loads} -body {
        dict get [polder::spec::load $spec_test::good] site_um
    } -result 0.48

    ::test spec-missing {a missing template fails} -body {
        try [file join $spec_test::cases no_such_template.json]
    } -match glob -result {1 {*is missing*}}

    ::test spec-garbled {garbled JSON fails} -body {
        try [file join $spec_test::cases template_garbled.json]
    } -match glob -result {1 {*not valid JSON*}}

    ::test spec-array {a JSON array in place of the object fails} -body {
        try [file join $spec_test::cases template_array.json]
    } -match glob -result {1 *}

    ::test spec-track {a track off the kit's 0.42 um fails} -body {
        try [file join $spec_test::cases template_track_off.json]
    } -match glob -result {1 {*off the kit's horizontal track*}}

    ::test spec-site {a site off the kit's 0.48 um fails} -body {
        try [file join $spec_test::cases template_site_off.json]
    } -match glob -result {1 {*off the kit's site*}}

    ::test spec-height {a height of a fraction of tracks fails} -body {
        try [file join $spec_test::cases template_height_fraction.json]
    } -match glob -result {1 {*whole number*}}

    ::test spec-pin {a pin length off the track fails} -body {
        try [file join $spec_test::cases template_pin_off.json]
    } -match glob -result {1 {*off the 0.42 um track*}}

    ::test spec-vbn-rail {a VBN track 5 nm into the VSS rail fails} -body {
        try [file join $spec_test::cases template_vbn_on_rail.json]
    } -match glob -result {1 {*reaches the VSS rail*}}

    ::test spec-vbn-edge {a VBN track that just clears the VSS rail loads} -body {
        try [file join $spec_test::cases template_vbn_at_rail.json]
    } -match glob -result {0 *}

    ::test spec-guard {a cell without a guard mode fails} -body {
        try [file join $spec_test::cases template_no_guard.json]
    } -match glob -result {1 {*needs guard full or none*}}

    ::test spec-missing-key {a template without the rail fails} -body {
        try [file join $spec_test::cases template_no_rail.json]
    } -match glob -result {1 {*has no rail*}}

    ::test spec-missing-halo {a template without the Metal3 halo of the pins fails} -body {
        try [file join $spec_test::cases template_no_halo.json]
    } -result {1 {polder: template has no pin.metal3_halo_um}}
}
