namespace eval polder {
    variable root [file dirname [file normalize [info script]]]
}

if {[info commands ::sg13g2::sg13_lv_nmos_defaults] eq {}} {
    error "polder: start Magic with the kit's magicrc (ihp-sg13g2.magicrc), which loads the device generators"
}
units microns
snap internal

foreach file [lsort [glob -directory [file join $polder::root tcl] *.tcl]] {
    source $file
}
foreach file [lsort [glob -nocomplain -directory [file join $polder::root cells] *.tcl]] {
    source $file
}
polder::spec::load [file join $polder::root spec template.json]
