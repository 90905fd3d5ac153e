# benches/decision.tcl on written traces: the strobe rises at 2.9 us, the winning latch output ramps
# from 0 to 1.8 V in the 20 ns after 2.91 us unless a firing says otherwise, the other stays at 0 V
set decision_differences {-0.03 -0.01 -0.003 -0.001 -0.0003 -0.0001 0.0001 0.0003 0.001 0.003 0.01 0.03}

# changes: a dict from firing index to a dict of ramp_end, winner (a or b), gain_after, gain_before, top,
# difference and garble (a short row in its trace)
proc decision_case {name changes {drop {}}} {
    global root decision_differences
    set folder [file join $root build tests decision $name]
    file delete -force $folder
    file mkdir $folder
    set log [open [file join $folder run.log] w]
    foreach line {"result supply 1.8" "result slope -0.998" "result threshold 0.6012" "result undecided 0" "result outside 0"} {
        if {[lindex $line 1] ni $drop} {
            puts $log $line
        }
    }
    set index 0
    foreach delta $decision_differences {
        set change [expr {[dict exists $changes $index] ? [dict get $changes $index] : {}}]
        set difference [expr {[dict exists $change difference] ? [dict get $change difference] : $delta}]
        puts $log "result firing $index $delta $difference 1"
        set ramp_end [expr {[dict exists $change ramp_end] ? [dict get $change ramp_end] : 2.93e-6}]
        set winner [expr {[dict exists $change winner] ? [dict get $change winner] : ($delta > 0 ? "b" : "a")}]
        set after [expr {[dict exists $change gain_after] ? [dict get $change gain_after] : ($delta > 0 ? 1.8 : 0.0)}]
        set before [expr {[dict exists $change gain_before] ? [dict get $change gain_before] : 1.8 - $after}]
        set top [expr {[dict exists $change top] ? [dict get $change top] : 1.8}]
        set data [open [file join $folder firing$index.txt] w]
        foreach time {0 1e-6 2.8e-6 2.9e-6 2.902e-6 2.91e-6 2.92e-6 2.93e-6 2.94e-6 2.95e-6 3.0e-6 3.2e-6 3.4e-6} {
            lappend times $time
        }
        lappend times $ramp_end
        foreach time [lsort -real -unique $times] {
            set cmp [expr {$time <= 2.9e-6 ? 0.0 : min(1.8, ($time - 2.9e-6) / 2e-9 * 1.8)}]
            set rise [expr {$time <= 2.91e-6 ? 0.0 : min($top, ($time - 2.91e-6) / ($ramp_end - 2.91e-6) * 1.8)}]
            set gain [expr {$time < $ramp_end ? $before : $after}]
            lassign [expr {$winner eq "a" ? [list $rise 0.0] : [list 0.0 $rise]}] outa outb
            if {[dict exists $change garble] && $time == 2.92e-6} {
                puts $data "$time $cmp $outa"
            } else {
                puts $data "$time $cmp $outa $outb $gain"
            }
        }
        unset times
        close $data
        incr index
    }
    close $log
    return $folder
}

proc run_decision {folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    return [measure::log_values_text [exec tclsh [file join $root benches decision.tcl] 2>@1]]
}

case decision_known {
    # the 0.1 mV firings end their ramp at 2.95 us and the 3 mV one at 3.0 us
    set values [run_decision [decision_case known {5 {ramp_end 2.95e-6} 6 {ramp_end 2.95e-6} 9 {ramp_end 3.0e-6}}]]
    expr {[dict get $values decisions_ok] == 1 && [near [dict get $values decision_ns] 90.0 0.05]
          && [near [dict get $values decision_small_ns] 45.0 0.05] && [near [dict get $values threshold_mv] 1.2 1e-6]}
}
case decision_wrong_side {
    set values [run_decision [decision_case wrong {5 {winner b gain_after 1.8 gain_before 1.8}}]]
    expr {[dict get $values decisions_ok] == 0 && [dict exists $values decision_ns]}
}
case decision_short_of_ninety_percent {
    # the winner stops at 1.6 V, below 90% of 1.8 V, so nothing decides and no time is printed
    set values [run_decision [decision_case short {0 {top 1.6}}]]
    expr {[dict get $values decisions_ok] == 0 && ![dict exists $values decision_ns]}
}
case decision_missing_trace_fails {
    set folder [decision_case missing {}]
    file delete [file join $folder firing7.txt]
    raises {run_decision $folder}
}
case decision_garbled_trace_fails {
    raises {run_decision [decision_case garbled {3 {garble 1}}]}
}
case decision_missing_result_fails {
    raises {run_decision [decision_case no_threshold {} threshold]}
}
case decision_difference_off_fails {
    raises {run_decision [decision_case off {6 {difference 0.00013}}]}
}
case decision_gain_not_preset_fails {
    raises {run_decision [decision_case not_preset {8 {gain_before 1.8}}]}
}
case decision_nan_difference_fails {
    raises {run_decision [decision_case nan {4 {difference nan}}]}
}
