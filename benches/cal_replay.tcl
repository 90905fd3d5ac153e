#!/usr/bin/env tclsh
# the calibration logic's search run on the transistor comparator in the column through d_cosim,
# then the threshold at the code it left, one mismatch sample a run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches logic_loop.tcl]
measure::bench_env cal_replay {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

proc fail {message} {
    puts stderr "cal_replay: $message"
    foreach name {code error_after_mv clocks} {
        puts "$name = failed"
    }
    exit 1
}

if {[catch {
    source [file join $root benches trim_deck.tcl]

    # search, the logic strobing the comparator with cal high, until the code is held; bias_ok
    # comes from the netlist's bench source at 0.3 us
    set logic [file tail [logic_loop::compile $dir]]
    set half [expr {$env(SIGNOFF_VDD) / 2.0}]
    set search [open [file join $dir search.sp] w]
    puts $search "[neighbours_netlist {* calibration search by the logic on the comparator in the column}]
vtiming timing_drive 0 0
[logic_loop::netlist $logic $half cmp_drive]
.option reltol=1e-5

.control
set num_threads=1
save v(cal) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(spare) v(vdda)
tran 0.5n 4800n 0 10n
[logic_loop::held_lines]
meas tran cal_fall when v(cal)=$half fall=1
echo result cal_fall \$&cal_fall
.endc
.end"
    close $search
    set result [measure::results [file join $dir search.sp] {code held cal_fall}]
    if {[dict get $result held] < 0.5} {
        error "the search had not ended with cal and spare low by 4.8 us"
    }
    set code [expr {round([dict get $result code])}]
    set clocks [logic_loop::clocks 301e-9 [dict get $result cal_fall]]

    # threshold at that code, with the trim bench's bisection
    set trimmed [threshold_at_code $dir $code "* comparator threshold at the code the logic left"]
} message]} {
    fail $message
}

puts [format "code = %d" $code]
puts [format "error_after_mv = %.4f" [expr {($trimmed - $vthr) * 1e3}]]
puts [format "clocks = %d" $clocks]
