namespace eval cell_test {
    ::test cell-unlisted {a family and drive that signoff does not list fail with the listed cells} -body {
        list [catch {polder::cell cmlxor2 -drive 2} message] $message
    } -match glob -result {1 {polder: cmlxor2_x2 is not a cell of signoff/polder.toml, so it would not be checked; the listed cells are *cmlbuf_x1*}}

    ::test cell-unlisted-drive {a listed family at an unlisted drive fails} -body {
        list [catch {polder::cell cmlbuf -drive 3} message] $message
    } -match glob -result {1 {*cmlbuf_x3 is not a cell*}}

    ::test cell-guard {a guard mode other than full or none fails} -body {
        list [catch {polder::cell cmlbuf -drive 1 -guard half} message] $message
    } -match glob -result {1 {*guard half is neither full nor none*}}

    ::test cell-option {an unknown option fails} -body {
        list [catch {polder::cell cmlbuf -strength 1} message] $message
    } -match glob -result {1 {*option -strength is unknown*}}

    ::test cell-cmlbuf {cmlbuf_x1 draws on the site and track grid} -body {
        set name [polder::cell cmlbuf -drive 1]
        load $name
        set box [property FIXED_BBOX]
        lassign $box x0 y0 x1 y1
        list $name $x0 $y0 [polder::spec::on_grid $x1 0.48] [polder::spec::on_grid $y1 0.42]
    } -result {cmlbuf_x1 0 0 1 1}
}
