namespace eval measure {}

# figures of an ngspice log
proc measure::log_values {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [measure::log_values_text $text]
}

proc measure::log_values_text {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s|$)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc measure::require {values args} {
    set found {}
    foreach name $args {
        if {![dict exists $values $name]} {
            error "the log has no line '$name = number'"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name is '$value', not a number"
        }
        lappend found [expr {double($value)}]
    }
    return $found
}

# smallest step along a list that must rise
proc measure::rise_min {levels} {
    if {[llength $levels] < 2} {
        error "a rise needs two levels or more"
    }
    set smallest {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set step [expr {$high - $low}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
    }
    return $smallest
}

# 1 when every logic level is on the side expected
proc measure::flags_match {levels expected threshold} {
    if {[llength $levels] != [llength $expected]} {
        error "[llength $levels] levels against [llength $expected] expected flags"
    }
    foreach level $levels flag $expected {
        if {($level > $threshold) != $flag} {
            return 0
        }
    }
    return 1
}

# x where y first passes level going up, by linear interpolation
proc measure::crossing {xs ys level} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a crossing needs two equal lists of two points or more"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set y0 [lindex $ys $index-1]
        set y1 [lindex $ys $index]
        if {$y0 < $level && $y1 >= $level} {
            set x0 [lindex $xs $index-1]
            set x1 [lindex $xs $index]
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
        }
    }
    error "the trace never rises through $level"
}

# rows of numbers from an ngspice wrdata file
proc measure::table {path columns} {
    if {![file readable $path]} {
        error "no data at $path"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns || ![string is list $line]} {
            close $handle
            error "$path: '$line' is not $columns numbers"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                close $handle
                error "$path: '$word' is not a number"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

# time where the slope of a rising trace falls to half its slope over the first window
proc measure::half_slope {times values window} {
    set start [lindex $times 0]
    set initial [measure::slope $times $values $start [expr {$start + $window}]]
    if {$initial <= 0} {
        error "the trace does not rise at its start"
    }
    set stop [lindex $times end]
    set step [expr {$window / 8.0}]
    for {set from $start} {$from + $window <= $stop} {set from [expr {$from + $step}]} {
        if {[measure::slope $times $values $from [expr {$from + $window}]] < $initial / 2.0} {
            return [expr {$from + $window / 2.0}]
        }
    }
    error "the slope never falls to half of its start"
}

proc measure::slope {times values from to} {
    set y0 [measure::at $times $values $from]
    set y1 [measure::at $times $values $to]
    return [expr {($y1 - $y0) / ($to - $from)}]
}

# value at x by linear interpolation
proc measure::at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the trace"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x1 [lindex $xs $index]
        if {$x1 >= $x} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# largest differential nonlinearity of a staircase, in steps
proc measure::dnl {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "a staircase needs three levels or more"
    }
    set average [expr {([lindex $levels end] - [lindex $levels 0]) / double($count - 1)}]
    if {$average == 0} {
        error "the staircase does not move"
    }
    set worst 0.0
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set error [expr {abs(($high - $low) / $average - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# per-device figures of an ngspice print: onoise_total.m.PATH.MODEL = rms, or @m.PATH.MODEL[gds] = value
proc measure::noise_devices {path suffix} {
    if {![file readable $path]} {
        error "no noise summary at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {$suffix eq "" && [regexp {^onoise_total\.m\.(\S+)\.m(\S+)\s*=\s*(\S+)\s*$} $line -> device model value]} {
            if {[string match *.* $model]} {
                continue
            }
            dict set found "$device.$model" $value
        } elseif {$suffix ne "" && [regexp "^@m\\.(\\S+)\\.m\\S+${suffix}\\s*=\\s*(\\S+)\\s*\$" $line -> device value]} {
            dict set found $device $value
        }
    }
    if {[dict size $found] == 0} {
        error "$path names no device"
    }
    return $found
}

# whether a device path lies under one of the instance paths
proc measure::in_groups {device groups} {
    foreach group $groups {
        if {[string match $group.* $device]} {
            return 1
        }
    }
    return 0
}
