namespace eval measure {}

# the whole text of a log, or an error when there is none
proc measure::text {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# figures of an ngspice log
proc measure::log_values {path} {
    return [measure::log_values_text [measure::text $path]]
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

# time from start to where a trace last leaves the band around final, by linear interpolation
proc measure::settle_time {times values start final tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a settling time needs two equal lists of two points or more"
    }
    set leaving ""
    set previous ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set outside [expr {abs($value - $final) > $tolerance}]
        if {$previous ne "" && [lindex $previous 2] && !$outside} {
            lassign $previous time0 value0
            set edge [expr {$value > $final ? $final + $tolerance : $final - $tolerance}]
            set leaving [expr {$time0 + ($time - $time0) * ($edge - $value0) / ($value - $value0)}]
        }
        set previous [list $time $value $outside]
    }
    if {[lindex $previous 2]} {
        error "the trace is still outside the band at its end"
    }
    if {$leaving eq ""} {
        error "the trace never leaves the band, so it shows no step"
    }
    return [expr {$leaving - $start}]
}

# phase margin of a loop gain given as real and imaginary parts over rising frequency
proc measure::phase_margin {frequencies reals imaginaries} {
    set phases {}
    set magnitudes {}
    set turns 0.0
    set last ""
    foreach real $reals imaginary $imaginaries {
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$last ne ""} {
            while {$phase + $turns - $last > 180} {
                set turns [expr {$turns - 360}]
            }
            while {$phase + $turns - $last < -180} {
                set turns [expr {$turns + 360}]
            }
        }
        set last [expr {$phase + $turns}]
        lappend phases $last
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    if {abs([lindex $phases 0]) > 90} {
        error "the loop gain starts at [lindex $phases 0] degrees, so its sign is wrong"
    }
    if {[lindex $magnitudes 0] < 1} {
        error "the loop gain is below 1 at the lowest frequency"
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set magnitude [lindex $magnitudes $index]
        if {$magnitude < 1} {
            set f0 [expr {log10([lindex $frequencies $index-1])}]
            set f1 [expr {log10([lindex $frequencies $index])}]
            set m0 [expr {log10([lindex $magnitudes $index-1])}]
            set m1 [expr {log10($magnitude)}]
            set share [expr {$m0 / ($m0 - $m1)}]
            set phase [expr {[lindex $phases $index-1] + $share * ([lindex $phases $index] - [lindex $phases $index-1])}]
            return [list [expr {180.0 + $phase}] [expr {10 ** ($f0 + $share * ($f1 - $f0))}]]
        }
    }
    error "the loop gain never falls through 1"
}

# mean of the samples that lie in a window
proc measure::window_mean {times values from to} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no sample lies between $from and $to"
    }
    return [expr {$sum / $count}]
}

# the part of a trace between two times
proc measure::segment {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    return [list $kept_times $kept_values]
}

# the worst of a list: the lowest, or the largest magnitude
proc measure::worst {rule numbers} {
    if {[llength $numbers] == 0} {
        error "no figure to take the worst of"
    }
    switch -- $rule {
        lowest {
            return [tcl::mathfunc::min {*}$numbers]
        }
        largest_magnitude {
            set worst 0.0
            foreach number $numbers {
                set worst [expr {max($worst, abs($number))}]
            }
            return $worst
        }
        default {
            error "no rule '$rule'"
        }
    }
}

# batch ngspice on a deck in its own folder; the log text, or an error on any failure
proc measure::ngspice {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck > $log 2>@1} message]
    if {![file readable $log]} {
        error "ngspice wrote no log for $deck"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    if {[regexp -line {(?i)^.*(error|no such vector|timestep too small|aborted).*$} $text line]} {
        error "ngspice on $deck: $line"
    }
    return $text
}

# a bench deck written for the corner being run: header and cells in place of its own include,
# and each old line of replace by its new one
proc measure::corner_deck {template folder include replace} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set handle [open $template]
    set text [read $handle]
    close $handle
    set root [file dirname [file dirname [file normalize $template]]]
    set line ".include ../$include"
    if {[string first $line $text] < 0} {
        error "$template has no line '$line'"
    }
    set lines ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include [file join $root $include]"
    foreach {old new} $replace {
        if {[string first $old $text] < 0} {
            error "$template has no line '$old'"
        }
    }
    set text [string map $replace $text]
    file mkdir $folder
    set deck [file join $folder [file tail $template]]
    set handle [open $deck w]
    puts -nonewline $handle [string map [list $line $lines] $text]
    close $handle
    return $deck
}

# a net inside a block of a drawn cell, as the cell's netlist names it: hierarchical on the
# schematic (xdut.xcomparator.outa), flat in an extraction (xdut.xcomparator_outa)
proc measure::inner_net {netlist instance path} {
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set block [lindex [split $path .] 0]
    set flat [string map {. _} $path]
    if {[regexp -nocase -line "^$block\\s" $text]} {
        return $instance.$path
    }
    if {[regexp -nocase "\\s$flat\\s" $text]} {
        return $instance.$flat
    }
    error "$netlist has neither the block $block nor the net $flat"
}

# the values that a deck echoed as "result NAME VALUE", each of names a number, or an error
proc measure::results {deck names} {
    set text [measure::ngspice $deck]
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result (\w+) (\S+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    foreach key $names {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            error "no $key in [file rootname $deck].log"
        }
    }
    return $result
}

# a command bench's environment from signoff: exits with 2, naming the bench, when a variable is not set
proc measure::bench_env {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 2
        }
    }
}
