namespace eval views_test {
    variable scratch [file join $::root build tests views]
    file mkdir $scratch

    proc extblock {gds} {
        set output [exec [polder::python] [file join $::root tools extblock.py] $gds]
        regexp {extblock: (\d+) rppd bodies} $output -> count
        return $count
    }

    ::test views-extblock {each rppd body of a GDS gets EXTBlock, and a GDS without one gets none} -body {
        load polder_views_test
        select top cell
        catch {delete}
        erase *
        polder::device rppd -w 0.5 -l 4 -at {0 0}
        polder::device rppd -w 1.0 -l 6 -at {3 0}
        polder::rect metal1 6 0 7 1
        set gds [file join $views_test::scratch two.gds]
        gds write $gds
        set two [extblock $gds]
        load polder_views_none
        polder::rect metal1 0 0 1 1
        set gds [file join $views_test::scratch none.gds]
        gds write $gds
        list $two [extblock $gds]
    } -result {2 0}

    ::test views-extblock-missing {a missing GDS fails} -body {
        catch {exec [polder::python] [file join $::root tools extblock.py] [file join $views_test::scratch no_such.gds]}
    } -result 1

    ::test views-undrawn {views of a cell not drawn in the session fail} -body {
        list [catch {polder::views cmlnothing_x1} message] $message
    } -match glob -result {1 {*is not drawn in this session*}}
}
