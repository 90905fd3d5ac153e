# benches/gain_latch.tcl on written traces: strobes of 500 ns every 1.3 us from 1.3 us with signs
# + - + - +, and the flag moving over 1 ns from 10 ns after each strobe's rise unless a case says
# otherwise, 9.5 ns after the strobe's mid-point
set latch_deltas {0.15 -0.15 0.03 -0.03 0.15}

# changes: a dict from run to a dict from strobe to a dict of delay (s), glitch (a list of start, end
# and level inside the hold) and garble; drop names log lines to leave out
proc latch_case {name changes {deltas {}} {drop {}}} {
    global root latch_deltas
    if {$deltas eq ""} {
        set deltas $latch_deltas
    }
    set folder [file join $root build tests gain_latch $name]
    file delete -force $folder
    file mkdir $folder
    set log [open [file join $folder run.log] w]
    set index 0
    foreach delta $deltas {
        puts $log "result strobe $index $delta"
        incr index
    }
    foreach run {0 1 2} limit {5e-09 2e-09 5e-10} {
        puts $log "result run $run $limit"
    }
    if {"supply" ni $drop} {
        puts $log "result supply 1.8"
    }
    close $log

    foreach run {0 1 2} {
        set change [expr {[dict exists $changes $run] ? [dict get $changes $run] : {}}]
        set points {0 1e-6}
        set level 0.0
        set index 0
        set steps {}
        foreach delta $latch_deltas {
            set rise [expr {1.3e-6 * ($index + 1)}]
            set strobe_change [expr {[dict exists $change $index] ? [dict get $change $index] : {}}]
            set delay [expr {[dict exists $strobe_change delay] ? [dict get $strobe_change delay] : 10e-9}]
            lappend points $rise [expr {$rise + 2e-9}] [expr {$rise + $delay}] [expr {$rise + $delay + 1e-9}] \
                [expr {$rise + 200e-9}] [expr {$rise + 500e-9}] [expr {$rise + 502e-9}] [expr {$rise + 1.0e-6}]
            lappend steps [list [expr {$rise + $delay}] [expr {$delta > 0 ? 1.8 : 0.0}]]
            if {[dict exists $strobe_change glitch]} {
                lassign [dict get $strobe_change glitch] from to glitch_level
                lappend points [expr {$from - 1e-9}] $from $to [expr {$to + 1e-9}]
            }
            incr index
        }
        lappend points 7.8e-6
        set data [open [file join $folder latch$run.txt] w]
        foreach time [lsort -real -unique $points] {
            set cmp 0.0
            set gain 0.0
            set index 0
            foreach step $steps {
                set rise [expr {1.3e-6 * ($index + 1)}]
                if {$time > $rise && $time < $rise + 502e-9} {
                    set cmp [expr {min(1.8, ($time - $rise) / 2e-9 * 1.8, ($rise + 502e-9 - $time) / 2e-9 * 1.8)}]
                }
                lassign $step at target
                if {$time >= $at + 1e-9} {
                    set gain $target
                } elseif {$time > $at} {
                    set gain [expr {$gain + ($target - $gain) * ($time - $at) / 1e-9}]
                }
                set strobe_change [expr {[dict exists $change $index] ? [dict get $change $index] : {}}]
                if {[dict exists $strobe_change glitch]} {
                    lassign [dict get $strobe_change glitch] from to glitch_level
                    if {$time >= $from && $time <= $to} {
                        set gain $glitch_level
                    }
                }
                incr index
            }
            if {[dict exists $change garble] && $time == 1e-6} {
                puts $data "$time $cmp"
            } else {
                puts $data "$time $cmp $gain"
            }
        }
        close $data
    }
    return $folder
}

proc run_latch {folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    return [measure::log_values_text [exec tclsh [file join $root benches gain_latch.tcl] 2>@1]]
}

case gain_latch_known {
    # strobe 3 of the 2 ns run flips its flag 25 ns after the edge, a 40 mV dip in strobe 1's hold
    set values [run_latch [latch_case known {1 {3 {delay 25e-9}} 2 {1 {glitch {3.0e-6 3.1e-6 0.04}}}}]]
    expr {[dict get $values latch_ok] == 1 && [near [dict get $values flag_ns] 24.5 0.05]
          && [near [dict get $values hold_dip_mv] 40.0 0.01]}
}
case gain_latch_longest_in_either_run {
    # 25 and 14 ns in the first and last run, then the other way round
    set first [run_latch [latch_case first {0 {1 {delay 25e-9}} 2 {2 {delay 14e-9}}}]]
    set second [run_latch [latch_case second {0 {1 {delay 14e-9}} 2 {2 {delay 25e-9}}}]]
    expr {[near [dict get $first flag_ns] 24.5 0.05] && [near [dict get $second flag_ns] 24.5 0.05]}
}
case gain_latch_flip_at_reset {
    # the 5 ns run loses the flag of strobe 0 after its reset, the other runs keep it
    set values [run_latch [latch_case flip {0 {0 {glitch {1.9e-6 2.5e-6 0.0}}}}]]
    expr {[dict get $values latch_ok] == 0 && [near [dict get $values hold_dip_mv] 1800.0 0.01]}
}
case gain_latch_signs_swapped {
    set values [run_latch [latch_case swapped {} {-0.15 0.15 -0.03 0.03 -0.15}]]
    expr {[dict get $values latch_ok] == 0}
}
case gain_latch_flag_after_the_mux_needs_it {
    # a flag that follows the strobe's far edge, 502 ns after its rise
    set values [run_latch [latch_case late {1 {2 {delay 502e-9}}}]]
    expr {[dict get $values latch_ok] == 0}
}
case gain_latch_missing_trace_fails {
    set folder [latch_case missing {}]
    file delete [file join $folder latch1.txt]
    raises {run_latch $folder}
}
case gain_latch_garbled_trace_fails {
    raises {run_latch [latch_case garbled {2 {garble 1}}]}
}
case gain_latch_missing_supply_fails {
    raises {run_latch [latch_case no_supply {} {} supply]}
}
case gain_latch_strobe_count_fails {
    raises {run_latch [latch_case four {} {0.15 -0.15 0.03 -0.03}]}
}
