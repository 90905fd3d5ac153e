# runs every tests/*.test.tcl and ends with the count
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]

set passed 0
set failed 0
set listed {}
set misses_file [file join $root tests misses.txt]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+)\s+\S} $line -> name]} {
            lappend listed $name
        }
    }
    close $handle
}
set unlisted 0

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc raises {script} {
    return [catch {uplevel 1 $script}]
}

proc case {name script} {
    global passed failed listed unlisted
    if {[catch {uplevel 1 $script} result] || $result ne "1"} {
        incr failed
        if {$name in $listed} {
            puts "MISS $name (listed in tests/misses.txt)"
        } else {
            incr unlisted
            puts "FAIL $name: $result"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

foreach file [concat [lsort [glob -directory [file join $root tests] *.test.tcl]] \
                  [lsort [glob -directory [file join $root tests logic] *.test.tcl]]] {
    source $file
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
