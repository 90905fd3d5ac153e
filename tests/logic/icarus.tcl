#!/usr/bin/env tclsh
# compile one bench of the calibration logic with Icarus, run it and pass its figures on

namespace eval icarus {}

# each figure exactly once, as a count
proc icarus::figures {text names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {[llength $found] != 2} {
            error "the bench printed '$name = ' [expr {[llength $found] / 2}] times, not once"
        }
        set value [string trim [lindex $found 1]]
        if {![string is digit -strict $value]} {
            error "$name is '$value', not a count"
        }
        dict set values $name $value
    }
    return $values
}

proc icarus::run {root folder top names} {
    file mkdir $folder
    set image [file join $folder $top.vvp]
    set sources [list [file join $root rtl cal_logic.sv]]
    if {$top eq "cal_logic_tb"} {
        lappend sources [file join $root tests logic comparator_model.sv]
    }
    lappend sources [file join $root tests logic $top.sv]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed:\n$message"
    }
    set log [file join $folder $top.log]
    set status [catch {exec vvp -n $image > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "vvp failed:\n$text"
    }
    return [list $text [figures $text $names]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tests/logic/icarus.tcl TOP FIGURE..."
        exit 2
    }
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set top [lindex $argv 0]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic $top]
    }
    if {[catch {icarus::run $root $folder $top [lrange $argv 1 end]} result]} {
        puts stderr "icarus: $result"
        exit 1
    }
    puts -nonewline [lindex $result 0]
}
