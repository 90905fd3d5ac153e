# benches/bias_reference.tcl: thresholds and delay on a slow ramp, and the reference's start-up
source [file join $root benches bias_reference.tcl]

proc reference_table {name rows} {
    global root
    set folder [file join $root build tests bias_reference]
    file mkdir $folder
    set path [file join $folder $name.txt]
    set handle [open $path w]
    foreach row $rows {
        puts $handle $row
    }
    close $handle
    return $path
}

# VDDPIX up from 2.70 V at 1 mV/us, back down from 450 us at 1 mV/us, VDDA at 1.8 V; bad falls at
# rise_v, rises again at fall_v, and bias_ok rises delay_us after bad falls
proc pixel_ramp {rise_v fall_v delay_us} {
    set rows {}
    set fell {}
    for {set step 0} {$step <= 900} {incr step} {
        set time [expr {$step * 1e-6}]
        set pixel [expr {$step <= 450 ? 2.70 + $step * 1e-3 : 3.15 - ($step - 450) * 1e-3}]
        set bad [expr {($step <= 450 && $pixel < $rise_v) || ($step > 450 && $pixel < $fall_v) ? $pixel : 0.0}]
        if {$fell eq "" && $bad == 0.0} {
            set fell $time
        }
        set ok [expr {$fell ne "" && $time >= $fell + $delay_us * 1e-6 && $bad == 0.0 ? 1.8 : 0.0}]
        lappend rows [list $time $pixel 1.8 $bad $ok]
    }
    return $rows
}

case bias_reference_known_vddpix_thresholds {
    # bad falls between 2.899 and 2.900 V and rises again between 2.820 and 2.819 V on the way down,
    # each picked halfway; bias_ok rises in the step 61 us after the one where bad fell
    set figures [bias_reference::thresholds [reference_table known [pixel_ramp 2.90 2.82 61]] vddpix]
    expr {[near [dict get $figures rising_v] 2.8995 1e-4] && [near [dict get $figures falling_v] 2.8195 1e-4]
          && [near [dict get $figures delay_us] 61.0 0.1]}
}
case bias_reference_vdda_column_is_read {
    # the same table read for VDDA, which stays at 1.8 V
    set figures [bias_reference::thresholds [reference_table vdda [pixel_ramp 2.90 2.82 61]] vdda]
    expr {[near [dict get $figures rising_v] 1.8 1e-9] && [near [dict get $figures falling_v] 1.8 1e-9]}
}
case bias_reference_no_trip_fails {
    raises {bias_reference::thresholds [reference_table never [pixel_ramp 3.5 3.4 61]] vddpix}
}
case bias_reference_unknown_supply_fails {
    raises {bias_reference::thresholds [reference_table known [pixel_ramp 2.90 2.82 61]] vddio}
}

# VDDPIX up over 1 us from 0, the reference at 1.2 V from settle_us on, 1.1 V before it
proc start_table {name settle_us} {
    set rows {}
    foreach time {0 0.5e-6 1e-6 2e-6 5e-6 10e-6 20e-6 30e-6 50e-6} {
        set pixel [expr {min(3.3, 3.3 * $time / 1e-6)}]
        set reference [expr {$time >= $settle_us * 1e-6 ? 1.2 : 1.1}]
        lappend rows [list $time $pixel 1.8 $reference 0]
    }
    return [reference_table $name $rows]
}

case bias_reference_known_start {
    # VDDPIX reaches 3.0 V at 0.909 us; the reference is within 1% of 1.2 V from 10 us
    set figures [bias_reference::start [start_table start 10]]
    expr {[near [dict get $figures start_us] 9.091 0.01] && [near [dict get $figures reference_v] 1.2 1e-9]}
}
case bias_reference_worst_start_both_orders {
    set early [start_table early 5]
    set late [start_table late 20]
    set one [bias_reference::start_worst [list $early $late]]
    set other [bias_reference::start_worst [list $late $early]]
    expr {[near [dict get $one start_us] 19.091 0.01] && [near [dict get $other start_us] 19.091 0.01]
          && [dict get $one path] eq $late && [dict get $other path] eq $late}
}
case bias_reference_garbled_table_fails {
    raises {bias_reference::start [reference_table garbled {{0 0 0 0 0} {1e-6 3.3 1.8 nan 0}}]}
}
case bias_reference_short_row_fails {
    raises {bias_reference::thresholds [reference_table short {{0 2.7 1.8 2.7 0} {1e-6 2.7 1.8}}] vddpix}
}
case bias_reference_missing_table_fails {
    raises {bias_reference::start_worst [list [file join $root build tests bias_reference none.txt]]}
}
case bias_reference_no_tables_fails {
    raises {bias_reference::start_worst {}}
}
