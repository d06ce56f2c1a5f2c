package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root polder.tcl]

# listed misses are rows miss:test:NAME in signoff/pending
set misses {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set fd [open $pending]
    foreach line [split [read $fd] \n] {
        if {[regexp {^miss:test:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $fd
}

set failed {}
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

set files [lsort [glob -directory [file join $root tests] *.test]]
if {[llength $files] == 0} {
    puts "no test files in [file join $root tests]"
    exit 1
}
foreach file $files {
    if {[catch {source $file} problem]} {
        puts "$file did not run: $problem"
        lappend failed [file tail $file]
    }
}

set unlisted {}
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
puts "$::tcltest::numTests(Passed) passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
