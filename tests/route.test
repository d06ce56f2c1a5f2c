namespace eval route_test {
    proc scratch {} {
        load polder_route_test
        select top cell
        catch {delete}
        erase *
    }

    ::test route-channel-order {a riser from below at the x of one from above puts its net on the lower track} -body {
        scratch
        set tracks [polder::channel 10 0.52 {upper lower} {{upper 1.0 14.0} {lower 1.2 8.0} {upper 3.0 14.0} {lower 3.6 8.0}}]
        expr {[dict get $tracks lower] < [dict get $tracks upper]}
    } -result 1

    ::test route-channel-order-swapped {the order holds with the nets given the other way round} -body {
        scratch
        set tracks [polder::channel 10 0.52 {lower upper} {{upper 1.0 14.0} {lower 1.2 8.0}}]
        expr {[dict get $tracks lower] < [dict get $tracks upper]}
    } -result 1

    ::test route-channel-one-side {two nets entering from one side 0.44 um apart fail} -body {
        scratch
        list [catch {polder::channel 10 0.52 {a b} {{a 1.0 8.0} {b 1.44 8.0}}} message] $message
    } -match glob -result {1 {*enter the channel from one side*}}

    ::test route-channel-one-side-clear {two nets entering from one side 0.45 um apart pass} -body {
        scratch
        catch {polder::channel 10 0.52 {a b} {{a 1.0 8.0} {b 1.45 8.0}}}
    } -result 0

    ::test route-channel-cycle {crossed risers that no track order can serve fail} -body {
        scratch
        list [catch {polder::channel 10 0.52 {a b} {{a 1.0 8.0} {b 1.1 14.0} {b 3.0 8.0} {a 3.1 14.0}}} message] $message
    } -match glob -result {1 {*no track order suits*}}

    ::test route-channel-unknown {a riser of a net without a track fails} -body {
        scratch
        list [catch {polder::channel 10 0.52 {a} {{a 1.0 8.0} {c 3.0 8.0}}} message] $message
    } -match glob -result {1 {*riser of c has no track*}}

    ::test route-guard-taps {an unguarded frame of 45 um gets taps no more than the latch-up distance apart} -body {
        scratch
        polder::guard ptap none 0.42 0.42 45.42 9.0
        set limit [polder::spec::get ring latchup_distance_um]
        set gds [file join $::root build tests route guard.gds]
        file mkdir [file dirname $gds]
        gds write $gds
        set widest [exec [polder::python] -c {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
top = layout.top_cell()
activ = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).merged()
xs = sorted((p.bbox().center().x * layout.dbu) for p in activ.each())
print(max(b - a for a, b in zip(xs, xs[1:])) if len(xs) > 1 else 1e9)
} $gds]
        expr {$widest <= $limit}
    } -result 1

    ::test route-guard-full {a guarded frame is one closed tap ring} -body {
        scratch
        polder::guard ptap full 0.42 0.42 10.42 9.0
        set gds [file join $::root build tests route ring.gds]
        file mkdir [file dirname $gds]
        gds write $gds
        exec [polder::python] -c {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
top = layout.top_cell()
activ = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).merged()
print(activ.count(), sum(p.holes() for p in activ.each()))
} $gds
    } -result {1 1}
}
