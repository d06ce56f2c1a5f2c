package require json

namespace eval polder::spec {
    variable data {}
    variable path {}
}

proc polder::spec::kit_pitches {} {
    set lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {![file readable $lef]} {
        error "polder: the kit's technology LEF is missing ($lef)"
    }
    set fd [open $lef]
    set text [read $fd]
    close $fd
    set pitches {}
    foreach layer {Metal1 Metal2} {
        if {![regexp "LAYER $layer\\s.*?PITCH\\s+(\[0-9.\]+)\\s*;" $text -> pitch]} {
            error "polder: no pitch for $layer in $lef"
        }
        dict set pitches $layer $pitch
    }
    return $pitches
}

proc polder::spec::on_grid {value pitch} {
    set ratio [expr {$value / $pitch}]
    return [expr {abs($ratio - round($ratio)) < 1e-6}]
}

proc polder::spec::number {table key} {
    if {![dict exists $table {*}$key]} {
        error "polder: template has no [join $key .]"
    }
    set value [dict get $table {*}$key]
    if {![string is double -strict $value] || $value <= 0} {
        error "polder: template [join $key .] is not a positive number: $value"
    }
    return $value
}

proc polder::spec::load {file} {
    variable data
    variable path
    if {![file readable $file]} {
        error "polder: template $file is missing"
    }
    set fd [open $file]
    set text [read $fd]
    close $fd
    if {[catch {json::json2dict $text} table]} {
        error "polder: template $file is not valid JSON: $table"
    }
    if {[catch {dict size $table}]} {
        error "polder: template $file is not a JSON object"
    }

    # grid against the kit
    set kit [kit_pitches]
    set track [number $table track_um]
    set site [number $table site_um]
    if {abs($track - [dict get $kit Metal1]) > 1e-9} {
        error "polder: track_um $track is off the kit's horizontal track of [dict get $kit Metal1] um"
    }
    if {abs($site - [dict get $kit Metal2]) > 1e-9} {
        error "polder: site_um $site is off the kit's site and vertical track of [dict get $kit Metal2] um"
    }
    foreach key {height_tracks {pin pitch_sites}} {
        set value [number $table $key]
        if {![string is integer -strict $value]} {
            error "polder: template [join $key .] must be a whole number: $value"
        }
    }
    foreach key {{rail width_um} {vbn center_um} {vbn width_um} {pin width_um} {pin length_um}
                 {pin metal3_halo_um} {edge nwell_um} {edge psd_um} {ring width_um} {ring contact_pitch_um}
                 {hardening nplus_space_um} {hardening storage_distance_um}} {
        number $table $key
    }
    if {![polder::spec::on_grid [dict get $table pin length_um] $track]} {
        error "polder: pin length_um [dict get $table pin length_um] is off the $track um track"
    }
    if {![polder::spec::on_grid [dict get $table vbn center_um] $track]} {
        error "polder: vbn center_um [dict get $table vbn center_um] is off the $track um track"
    }

    # vbn clear of the bottom rail
    set rail [dict get $table rail width_um]
    set low [expr {[dict get $table vbn center_um] - [dict get $table vbn width_um] / 2.0}]
    if {$low < $rail} {
        error "polder: the VBN track reaches the VSS rail ($low um < $rail um)"
    }

    if {![dict exists $table cells] || [dict size [dict get $table cells]] == 0} {
        error "polder: template lists no cells"
    }
    dict for {cell entry} [dict get $table cells] {
        if {![dict exists $entry guard] || [dict get $entry guard] ni {full none}} {
            error "polder: cell $cell needs guard full or none"
        }
    }
    set data $table
    set path $file
    return $table
}

proc polder::spec::get {args} {
    variable data
    if {$data eq {}} {
        error "polder: no template loaded"
    }
    if {![dict exists $data {*}$args]} {
        error "polder: template has no [join $args .]"
    }
    return [dict get $data {*}$args]
}

proc polder::spec::height {} {
    return [expr {[get height_tracks] * [get track_um]}]
}
