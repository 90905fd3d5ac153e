source [file join [file dirname [info script]] measure.tcl]

namespace eval bias_reference {
    variable start_cases {vdda_first vddpix_first}

    # bottom of the VDDPIX range
    variable vddpix_min 3.0
}

# columns of a table as lists, every value finite
proc bias_reference::columns {path count} {
    set columns [lrepeat $count {}]
    foreach row [measure::table $path $count] {
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $row $index]
            if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path: '$row' holds a value that is not finite"
            }
            lset columns $index [linsert [lindex $columns $index] end $value]
        }
    }
    return $columns
}

# first time after start where a trace crosses a level in the direction given (rise or fall)
proc bias_reference::cross {times values level direction {start -1e99}} {
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        set y0 [expr {[lindex $values $index-1] - $level}]
        set y1 [expr {[lindex $values $index] - $level}]
        if {($direction eq "rise" && $y0 < 0 && $y1 >= 0) || ($direction eq "fall" && $y0 > 0 && $y1 <= 0)} {
            set t0 [lindex $times $index-1]
            return [expr {$t0 + ($t1 - $t0) * $y0 / ($y0 - $y1)}]
        }
    }
    error "the trace never ${direction}s through $level after $start s"
}

# a detector's thresholds on a slow ramp of one supply: time, vddpix, vdda, the detector's bad
# output on vddpix, bias_ok. The supply where bad falls through half of vddpix is the rising
# threshold, where it rises again the falling one, and the delay runs from the rising threshold to
# bias_ok through half of vdda.
proc bias_reference::thresholds {path supply} {
    lassign [bias_reference::columns $path 5] times vddpix vdda bad ok
    switch -- $supply {
        vddpix {set ramped $vddpix}
        vdda {set ramped $vdda}
        default {error "no supply '$supply'"}
    }
    set half_pixel {}
    set over_half {}
    foreach pixel $vddpix analog $vdda flag $bad level $ok {
        lappend half_pixel [expr {$flag - 0.5 * $pixel}]
        lappend over_half [expr {$level - 0.5 * $analog}]
    }
    set rising [bias_reference::cross $times $half_pixel 0.0 fall]
    set ready [bias_reference::cross $times $over_half 0.0 rise $rising]
    set falling [bias_reference::cross $times $half_pixel 0.0 rise $rising]
    return [dict create rising_v [measure::at $times $ramped $rising] falling_v [measure::at $times $ramped $falling] \
        delay_us [expr {($ready - $rising) * 1e6}]]
}

# a start-up from 0 V: time, vddpix, vdda, the reference, bias_ok. The reference is up once it
# stays within 1% of its final value; the time counts from VDDPIX at the bottom of its range.
proc bias_reference::start {path} {
    variable vddpix_min
    lassign [bias_reference::columns $path 5] times vddpix vdda reference ok
    set final [lindex $reference end]
    if {$final <= 0} {
        error "$path: the reference ends at $final V"
    }
    set index [expr {[llength $times] - 1}]
    while {$index > 0 && abs([lindex $reference $index-1] - $final) <= 0.01 * $final} {
        incr index -1
    }
    set settled [lindex $times $index]
    set pixel_up [measure::crossing $times $vddpix [expr {$vddpix_min - 1e-6}]]
    return [dict create start_us [expr {($settled - $pixel_up) * 1e6}] reference_v $final]
}

# the longest start-up over the cases' tables, with the case that gave it
proc bias_reference::start_worst {paths} {
    if {![llength $paths]} {
        error "no start-up tables"
    }
    set worst {}
    foreach path $paths {
        set figures [bias_reference::start $path]
        if {$worst eq "" || [dict get $figures start_us] > [dict get $worst start_us]} {
            set worst [dict merge $figures [dict create path $path]]
        }
    }
    return $worst
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set folder $env(SIGNOFF_DIR)

    set paths {}
    foreach case $bias_reference::start_cases {
        set path [file join $folder start_$case.txt]
        set figures [bias_reference::start $path]
        puts "reference_start_us_$case = [dict get $figures start_us]"
        puts "reference_v_$case = [dict get $figures reference_v]"
        lappend paths $path
    }
    puts "reference_start_us = [dict get [bias_reference::start_worst $paths] start_us]"

    foreach supply {vddpix vdda} {
        set figures [bias_reference::thresholds [file join $folder ramp_$supply.txt] $supply]
        foreach name {rising_v falling_v delay_us} {
            puts "${supply}_$name = [dict get $figures $name]"
        }
    }
}
