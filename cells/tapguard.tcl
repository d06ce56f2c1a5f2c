namespace eval polder::family {}

# a ptap1 ring on VSS below an ntap1 ring on VDD, for the edges of a block of CML macros
proc polder::family::tapguard {drive guard} {
    if {$drive ne {}} {
        error "polder: tapguard has no drives"
    }
    if {$guard ne "full"} {
        error "polder: tapguard is a guard cell and has no unguarded form"
    }
    set height [polder::spec::height]
    set width [polder::sites 3.6]
    set middle [expr {$height / 2.0}]

    # ptap ring, its lower edge under the VSS rail
    polder::ring ptap 0.42 0.42 [expr {$width - 0.42}] [expr {$middle - 0.6}]

    # ntap ring in its NWell, its upper edge under the VDD rail
    set inset [expr {[polder::spec::get edge nwell_um] + 0.15 + 0.24}]
    polder::ring ntap $inset [expr {$middle + 0.6}] [expr {$width - $inset}] [expr {$height - $inset}]

    polder::rails $width no_vbn
    return $width
}
