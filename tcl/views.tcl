proc polder::magic_command {} {
    return [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
}

proc polder::python {} {
    if {[info exists ::env(PYTHON_EXE)] && [file executable $::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# .mag, extraction, then GDS with EXTBlock and LEF from a fresh session
proc polder::views {name} {
    variable root
    if {[catch {cellname list exists $name} exists] || $exists in {0 {}}} {
        error "polder: cell $name is not drawn in this session (run polder::cell first)"
    }
    set build [file join $root build]
    foreach folder {mag ext gds lef} {
        file mkdir [file join $build $folder]
    }
    set here [pwd]

    # save
    cd [file join $build mag]
    load $name
    foreach cell [concat $name [cellname list children $name]] {
        cellname filepath $cell [file join $build mag]
    }
    writeall force

    # extraction comes before any GDS output, which drops rppd from it
    cd [file join $build ext]
    load $name
    extract all
    ext2spice lvs
    ext2spice -o [file join $build ext $name.spice]
    cd $here

    # GDS and LEF
    set script [file join $build gds $name.tcl]
    set fd [open $script w]
    puts $fd "addpath [file join $build mag]"
    puts $fd "load $name"
    puts $fd "gds write [file join $build gds $name.gds]"
    puts $fd "lef write [file join $build lef $name.lef] -hide"
    puts $fd "quit -noprompt"
    close $fd
    exec {*}[magic_command] $script </dev/null >& [file join $build gds $name.log]
    foreach file [list [file join $build gds $name.gds] [file join $build lef $name.lef]] {
        if {![file exists $file]} {
            error "polder: Magic wrote no [file tail $file] (see [file join $build gds $name.log])"
        }
    }
    exec [python] [file join $root tools extblock.py] [file join $build gds $name.gds] >@ stdout 2>@ stderr
    exec [python] [file join $root tools lefmetal3.py] [file join $build lef $name.lef] [file join $build gds $name.gds] \
        [spec::get pin metal3_halo_um] >@ stdout 2>@ stderr
    return [list [file join $build gds $name.gds] [file join $build lef $name.lef]]
}
