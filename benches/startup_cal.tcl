#!/usr/bin/env tclsh
# whole-circuit start-up: VDDA first, VDDPIX 10 us late, and the calibration logic's search on the
# transistor comparator from the bias block's own bias_ok, then the threshold at the code it left.
# One mismatch sample a run.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval startup_cal {}

# rising and falling times of a trace through a level
proc startup_cal::edges {times values level} {
    set rises {}
    set falls {}
    for {set index 1} {$index < [llength $values]} {incr index} {
        set y0 [lindex $values $index-1]
        set y1 [lindex $values $index]
        if {($y0 < $level) == ($y1 < $level)} {
            continue
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set time [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
        if {$y1 >= $level} {
            lappend rises $time
        } else {
            lappend falls $time
        }
    }
    return [list $rises $falls]
}

# bias_ok and cal from the deck's table of time, vdda, vddpix, bias_ok and cal: bias_ok rises through
# half the supply once and never falls, and cal rises once, after it, and falls once
proc startup_cal::figures {path half} {
    set times {}
    set ok {}
    set cal {}
    foreach row [measure::table $path 5] {
        lassign $row time vdda vddpix bias_ok calibrating
        lappend times $time
        lappend ok $bias_ok
        lappend cal $calibrating
    }
    lassign [startup_cal::edges $times $ok $half] ok_rises ok_falls
    lassign [startup_cal::edges $times $cal $half] cal_rises cal_falls
    if {[llength $ok_rises] != 1 || [llength $ok_falls] != 0} {
        error "$path: bias_ok rose [llength $ok_rises] and fell [llength $ok_falls] times, not once and never"
    }
    if {[llength $cal_rises] != 1 || [llength $cal_falls] != 1} {
        error "$path: cal rose [llength $cal_rises] and fell [llength $cal_falls] times, not once each"
    }
    if {[lindex $cal_rises 0] < [lindex $ok_rises 0]} {
        error "$path: cal rose at [lindex $cal_rises 0] s, before bias_ok at [lindex $ok_rises 0] s"
    }
    return [dict create ok_rise [lindex $ok_rises 0] cal_rise [lindex $cal_rises 0] cal_fall [lindex $cal_falls 0]]
}

if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_loop.tcl]
measure::bench_env startup_cal {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

proc fail {message} {
    puts stderr "startup_cal: $message"
    foreach name {code error_mv clocks ok_us} {
        puts "$name = failed"
    }
    exit 1
}

# VDDA ramps over 1 us from 10 ns, VDDPIX over 1 us from 11.01 us, as bias_startup's case with VDDA
# first. A power-on reset on VDDA releases the logic at 2 us. The references and the bench's phase
# sources stand at their levels from the start, az opens and the column ramps once VDDPIX is up.
# The run ends 1 us after cal falls, or at end when it never does.
set vddpix_up 12.01e-6
set supplies "vdda vdda 0 pwl(0 0 10n 0 1.01u {vdd})
vddpix vddpix 0 pwl(0 0 11.01u 0 12.01u {vddpix})"
set end 200e-6

if {[catch {
    source [file join $root benches trim_deck.tcl]
    set logic [file tail [logic_loop::compile $dir]]
    set half [expr {$env(SIGNOFF_VDD) / 2.0}]
    set search [open [file join $dir startup.sp] w]
    puts $search "[neighbours_netlist {* start-up with VDDA first: the logic waits for bias_ok and trims the comparator} $supplies 13e-6]
vtiming timing_drive 0 0
[logic_loop::netlist $logic $half cmp_drive bias_ok 2e-6]
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
save v(cal) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(spare) v(vdda) v(vddpix) v(bias_ok)
[search_until_held $end $half 1e-6]
[logic_loop::held_lines]
wrdata startup.txt v(vdda) v(vddpix) v(bias_ok) v(cal)
.endc
.end"
    close $search
    set result [measure::results [file join $dir startup.sp] {code held}]
    if {[dict get $result held] < 0.5} {
        error "the search had not ended with cal and spare low by [expr {$end * 1e6}] us"
    }
    set figures [startup_cal::figures [file join $dir startup.txt] $half]
    set code [expr {round([dict get $result code])}]
    set ok_rise [dict get $figures ok_rise]
    set clocks [logic_loop::clocks $ok_rise [dict get $figures cal_fall]]

    # threshold at that code with the supplies up, with the trim bench's bisection
    set trimmed [threshold_at_code $dir $code "* comparator threshold at the code the logic left at start-up"]
} message]} {
    fail $message
}

puts [format "code = %d" $code]
puts [format "error_mv = %.4f" [expr {($trimmed - $vthr) * 1e3}]]
puts [format "clocks = %d" $clocks]
puts [format "ok_us = %.2f" [expr {($ok_rise - $vddpix_up) * 1e6}]]
