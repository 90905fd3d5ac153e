source [file join [file dirname [info script]] measure.tcl]

set vthr 0.60
set dir $env(SIGNOFF_DIR)

# results of the deck
set log [file join $dir run.log]
set text [measure::text $log]
set firings {}
set result {}
foreach line [split $text \n] {
    if {[regexp {^result firing (\S+) (\S+) (\S+) (\S+)\s*$} $line -> index delta difference tries]} {
        lappend firings [list $index $delta $difference]
    } elseif {[regexp {^result (\w+) (\S+)\s*$} $line -> name value]} {
        dict set result $name $value
    }
}
lassign [measure::require $result supply slope threshold undecided outside] supply slope threshold undecided outside
if {$undecided > 0 || $outside > 0} {
    error "the bisection left $undecided trials undecided and $outside ends on its bounds"
}
if {$slope > -0.8 || $slope < -1.2} {
    error "the stage moves cin by $slope V per V of column, not by about -1"
}
if {[llength $firings] != 12} {
    error "[llength $firings] firings in $log instead of 12"
}

# the state reached for good after the strobe's edge: one latch output above 90% and the other below 10%
proc settled {times first second supply} {
    set high [expr {0.9 * $supply}]
    set low [expr {0.1 * $supply}]
    set index [llength $times]
    set winner ""
    while {$index > 0} {
        set a [lindex $first $index-1]
        set b [lindex $second $index-1]
        set side [expr {$a > $high && $b < $low ? "first" : $b > $high && $a < $low ? "second" : ""}]
        if {$side eq "" || ($winner ne "" && $side ne $winner)} {
            break
        }
        set winner $side
        incr index -1
    }
    if {$winner eq ""} {
        return {}
    }
    if {$index == 0} {
        error "the latch is decided from the start of the trace"
    }

    # the later of the two crossings that complete the state, between the samples either side of it
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set rising [expr {$winner eq "first" ? $first : $second}]
    set falling [expr {$winner eq "first" ? $second : $first}]
    set entered $t0
    foreach trace [list $rising $falling] level [list $high $low] sign {1 -1} {
        set v0 [expr {$sign * [lindex $trace $index-1]}]
        set v1 [expr {$sign * [lindex $trace $index]}]
        set edge [expr {$sign * $level}]
        if {$v0 <= $edge && $v1 > $v0} {
            set entered [expr {max($entered, $t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0))}]
        }
    }
    return [list $winner $entered]
}

set ok 1
set longest 0.0
set smallest 0.0
set measured 1
foreach firing $firings {
    lassign $firing index delta difference
    foreach value [list $index $delta $difference] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "firing line '$firing' holds '$value', not a number"
        }
    }
    if {abs($difference - $delta) > 0.05 * abs($delta) + 5e-6} {
        error "firing $index saw cin [expr {$difference * 1e3}] mV from the threshold instead of [expr {$delta * 1e3}] mV"
    }

    # the second strobe rises at 2.9 us
    set times {}
    set strobe {}
    set outa {}
    set outb {}
    set gain {}
    foreach row [measure::table [file join $dir firing$index.txt] 5] {
        lassign $row time cmp a b g
        if {$time >= 2.8e-6} {
            lappend times $time
            lappend strobe $cmp
            lappend outa $a
            lappend outb $b
            lappend gain $g
        }
    }
    if {[llength $times] < 2} {
        error "firing$index.txt ends before the second strobe"
    }
    set edge [measure::crossing $times $strobe [expr {$supply / 2}]]
    set before [measure::at $times $gain [expr {$edge - 1e-9}]]
    if {($delta > 0) != ($before < $supply / 2)} {
        error "firing $index: the first strobe left gain at $before V, not opposite to the answer expected"
    }
    lassign [measure::segment $times $outa $edge [lindex $times end]] after outa
    lassign [measure::segment $times $outb $edge [lindex $times end]] - outb
    set state [settled $after $outa $outb $supply]
    if {$state eq ""} {
        set ok 0
        set measured 0
        continue
    }
    lassign $state winner entered
    set final [lindex $gain end]
    set right [expr {$delta > 0 ? $winner eq "second" && $final > 0.9 * $supply : $winner eq "first" && $final < 0.1 * $supply}]
    if {!$right} {
        set ok 0
    }
    set took [expr {($entered - $edge) * 1e9}]
    set longest [expr {max($longest, $took)}]
    if {abs($delta) < 0.15e-3} {
        set smallest [expr {max($smallest, $took)}]
    }
}

puts [format "threshold_mv = %.4f" [expr {($threshold - $vthr) * 1e3}]]
puts "decisions_ok = $ok"
if {$measured} {
    puts [format "decision_ns = %.2f" $longest]
    puts [format "decision_small_ns = %.2f" $smallest]
}
