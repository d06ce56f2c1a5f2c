source [file join [file dirname [file dirname [file normalize [info script]]]] polder.tcl]

# every listed cell, or those named in POLDER_CELLS
set names [polder::listed]
if {[info exists env(POLDER_CELLS)] && $env(POLDER_CELLS) ne ""} {
    set names $env(POLDER_CELLS)
}
set status 0
foreach name $names {
    if {![regexp {^([a-z0-9]+?)(?:_x([0-9]+))?(_ng)?$} $name -> family drive unguarded]} {
        puts "build: $name is no cell name"
        set status 1
        continue
    }
    set guard [expr {$unguarded eq "" ? "full" : "none"}]
    if {[catch {
        polder::cell $family -drive $drive -guard $guard
        polder::views $name
    } problem]} {
        puts "build: $name failed: $problem"
        set status 1
    } else {
        puts "build: $name"
    }
}
exit $status
