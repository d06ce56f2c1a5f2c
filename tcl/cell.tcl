namespace eval polder::family {}

# the cells that signoff/polder.toml lists
proc polder::listed {} {
    variable root
    set config [file join $root signoff polder.toml]
    if {![file readable $config]} {
        error "polder: $config is missing"
    }
    set fd [open $config]
    set text [read $fd]
    close $fd
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "polder: $config has no cells list"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} [string map {\" { }} $list]]
}

proc polder::cell_name {family drive guard} {
    set name $family
    if {$drive ne {}} {
        append name _x$drive
    }
    if {$guard eq "none"} {
        append name _ng
    }
    return $name
}

proc polder::cell {family args} {
    set options [dict merge {-drive {} -guard full} $args]
    foreach key [dict keys $options] {
        if {$key ni {-drive -guard}} {
            error "polder: cell option $key is unknown (use -drive N and -guard full|none)"
        }
    }
    set drive [dict get $options -drive]
    set guard [dict get $options -guard]
    if {$guard ni {full none}} {
        error "polder: guard $guard is neither full nor none"
    }
    set name [cell_name $family $drive $guard]
    set listed [listed]
    if {$name ni $listed} {
        error "polder: $name is not a cell of signoff/polder.toml, so it would not be checked; the listed cells are [join $listed {, }]"
    }
    if {[info commands ::polder::family::$family] eq {}} {
        error "polder: family $family has no drawing procedure in cells/"
    }
    if {[spec::get cells $name guard] ne $guard} {
        error "polder: spec/template.json records guard [spec::get cells $name guard] for $name"
    }

    # fresh cell
    load $name
    select top cell
    catch {delete}
    erase *
    select clear
    set width [family::$family $drive $guard]
    set height [spec::height]
    set site [spec::get site_um]
    if {![spec::on_grid $width $site]} {
        error "polder: $name is $width um wide, off the $site um site"
    }
    property FIXED_BBOX "0 0 $width $height"
    select clear
    return $name
}
