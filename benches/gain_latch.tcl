source [file join [file dirname [info script]] measure.tcl]

set dir $env(SIGNOFF_DIR)

# strobes, runs and supply from the deck's log
set log [file join $dir run.log]
set text [measure::text $log]
set deltas {}
set runs {}
set result {}
foreach line [split $text \n] {
    if {[regexp {^result strobe (\S+) (\S+)\s*$} $line -> index delta]} {
        lappend deltas $delta
    } elseif {[regexp {^result run (\S+) (\S+)\s*$} $line -> index limit]} {
        lappend runs $index
    } elseif {[regexp {^result (\w+) (\S+)\s*$} $line -> name value]} {
        dict set result $name $value
    }
}
lassign [measure::require $result supply] supply
foreach value [concat $deltas $runs] {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "the log holds '$value' where a number belongs"
    }
}
if {[llength $deltas] < 2} {
    error "[llength $deltas] strobes in $log, two or more needed"
}
if {[llength $runs] != 3} {
    error "[llength $runs] runs in $log instead of 3"
}

# crossings of half the supply, rising or falling
proc edges {times values level direction} {
    set found {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set v0 [expr {$direction * ([lindex $values $index-1] - $level)}]
        set v1 [expr {$direction * ([lindex $values $index] - $level)}]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * (0 - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# The flag must stand at its rail 200 ns after the strobe's edge, where the mux needs it, and stay
# on that side of half the supply through the reset until the next strobe.
set ok 1
set longest 0.0
set dip 0.0
set half [expr {$supply / 2.0}]
foreach run $runs {
    set times {}
    set strobe {}
    set gain {}
    foreach row [measure::table [file join $dir latch$run.txt] 3] {
        lassign $row time cmp flag
        lappend times $time
        lappend strobe $cmp
        lappend gain $flag
    }
    set rises [edges $times $strobe $half 1]
    if {[llength $rises] != [llength $deltas]} {
        error "latch$run.txt holds [llength $rises] strobes instead of [llength $deltas]"
    }
    foreach rise $rises next [concat [lrange $rises 1 end] [lindex $times end]] delta $deltas {
        set high [expr {$delta > 0}]
        set rail [expr {$high ? $supply : 0.0}]
        set ready [expr {$rise + 200e-9}]
        if {$ready > $next} {
            error "latch$run.txt: strobes less than 200 ns apart"
        }
        if {abs([measure::at $times $gain $ready] - $rail) > 0.1 * $supply} {
            set ok 0
        }
        lassign [measure::segment $times $gain $ready $next] - held
        foreach value $held {
            if {($value > $half) != $high} {
                set ok 0
            }
            set dip [expr {max($dip, abs($value - $rail))}]
        }

        # time to the flag's change, when it had to change
        lassign [measure::segment $times $gain [expr {$rise - 1e-9}] $ready] window flag
        if {([lindex $flag 0] > $half) != $high} {
            set change [edges $window $flag $half [expr {$high ? 1 : -1}]]
            if {[llength $change] > 0} {
                set longest [expr {max($longest, [lindex $change 0] - $rise)}]
            }
        }
    }
}

puts "latch_ok = $ok"
puts [format "flag_ns = %.2f" [expr {$longest * 1e9}]]
puts [format "hold_dip_mv = %.2f" [expr {$dip * 1e3}]]
