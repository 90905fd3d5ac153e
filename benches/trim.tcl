#!/usr/bin/env tclsh
# threshold of the saturation comparator in the column before and after the trim search, one mismatch sample a run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
measure::bench_env trim {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

source [file join $root benches trim_deck.tcl]

set deck [open [file join $dir trim.sp] w]
puts $deck [threshold_deck_head "* comparator threshold and trim search in the column"]

# threshold at the mid code, then at both ends, spare low. The ends serve only the step, over 31
# codes, so each is bisected in 6 trials between the levels that steps of 0.5 and 3.5 mV would give
# from the mid code, which leaves the step within 0.025 mV.
puts $deck [set_code 16]
puts $deck [threshold middle 0.1 12]
puts $deck [set_code 0]
puts $deck [threshold bottom 0 6 {middle_level + 0.008} {middle_level + 0.056}]
puts $deck [set_code 31]
puts $deck [threshold top 0 6 {middle_level - 0.0525} {middle_level - 0.0075}]

# search with both inputs at vthr and the spare half step in
puts $deck "alterparam cal_on = 1\nalterparam spare_on = 1"
puts $deck [set_code 0]
puts $deck "let const.code = 0\nlet const.probe = $col_vthr"
for {set bit 4} {$bit >= 0} {incr bit -1} {
    puts $deck "alterparam bit$bit = 1"
    puts $deck [decide]
    puts $deck "if high > 0.5\n  let const.code = code + [expr {1 << $bit}]\nelse\n  alterparam bit$bit = 0\nend"
}
puts $deck "alterparam cal_on = 0\nalterparam spare_on = 0"
puts $deck [threshold trimmed 0.0125 9]

puts $deck "echo result middle \$&middle
echo result bottom \$&bottom
echo result top \$&top
echo result trimmed \$&trimmed
echo result code \$&code
echo result slope \$&slope
echo result trials \$&trials
echo result undecided \$&undecided
echo result outside \$&outside
.endc
.end"
close $deck

set log [file join $dir trim.log]
set status [catch {exec ngspice -b [file join $dir trim.sp] > $log 2>@1} message]
set text [read [set channel [open $log]]]
close $channel

foreach line [split $text \n] {
    if {[regexp {^result (\w+) (\S+)} $line -> key value]} {
        set result($key) $value
    }
}
set failed 0
if {$status} {
    puts stderr "trim: ngspice failed: $message"
    set failed 1
}
if {[regexp -line {(?i)^.*(error|no such vector|timestep too small|aborted).*$} $text line]} {
    puts stderr "trim: $line"
    set failed 1
}
foreach key {middle bottom top trimmed code slope trials undecided outside} {
    if {![info exists result($key)] || ![string is double -strict $result($key)]} {
        puts stderr "trim: no $key in $log"
        set failed 1
    }
}
if {!$failed && ($result(undecided) > 0 || $result(outside) > 0)} {
    puts stderr "trim: $result(undecided) undecided trials, $result(outside) thresholds outside the search span"
    set failed 1
}
if {!$failed && ($result(slope) > -0.8 || $result(slope) < -1.2)} {
    puts stderr "trim: the stage moves cin by $result(slope) V per V of column, not by about -1"
    set failed 1
}
if {$failed} {
    foreach name {error_before_mv error_after_mv step_mv code} {
        puts "$name = failed"
    }
    exit 1
}

puts [format "error_before_mv = %.4f" [expr {($result(middle) - $vthr) * 1e3}]]
puts [format "error_after_mv = %.4f" [expr {($result(trimmed) - $vthr) * 1e3}]]
puts [format "step_mv = %.4f" [expr {($result(top) - $result(bottom)) * 1e3 / 31}]]
puts [format "code = %d" [expr {round($result(code))}]]
