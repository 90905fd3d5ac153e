# benches/bias_startup.tcl: bias_ok's rise, high level and low state from a case's table
source [file join $root benches bias_startup.tcl]

# a table of time, vddpix, vdda, bias_ok and column current, from rows of those five numbers
proc ok_table {name rows} {
    global root
    set folder [file join $root build tests bias_startup]
    file mkdir $folder
    set path [file join $folder $name.txt]
    set handle [open $path w]
    foreach row $rows {
        puts $handle $row
    }
    close $handle
    return $path
}

# VDDPIX up over 1 us, VDDA from 11 to 12 us, the column current settled at 2 us and bias_ok at
# ok_time; VDDA reaches 1.62 V at 11.9 us, which sets the time that both are up
proc ok_rows {ok_time {ok_high 1.8} {first vddpix}} {
    set rows {}
    foreach time {0 1e-6 2e-6 11e-6 12e-6} {
        set rising [expr {$time <= 1e-6 ? 3.3 * $time / 1e-6 : 3.3}]
        set late [expr {$time <= 11e-6 ? 0 : 1.8 * min(1.0, ($time - 11e-6) / 1e-6)}]
        if {$first eq "vddpix"} {
            set pixel $rising
            set analog $late
        } else {
            set pixel [expr {$late / 1.8 * 3.3}]
            set analog [expr {$rising / 3.3 * 1.8}]
        }
        set current [expr {$time >= 2e-6 ? 4e-6 : 2e-6 * $time / 1e-6}]
        lappend rows [list $time $pixel $analog 0 $current]
    }
    foreach {time ok} [list [expr {$ok_time - 10e-9}] 0 [expr {$ok_time + 10e-9}] $ok_high 200e-6 $ok_high] {
        lappend rows [list $time 3.3 1.8 $ok 4e-6]
    }
    return $rows
}

case bias_startup_known_rise {
    # bias_ok crosses 90% of 1.8 V at 80.008 us, 68.108 us after VDDA reached 1.62 V at 11.9 us
    set figures [bias_startup::case [ok_table known [ok_rows 80e-6]]]
    expr {[near [dict get $figures rise_us] 68.106 0.01] && [near [dict get $figures high_frac] 1.0 1e-9]
          && [dict get $figures low_ok] == 1}
}
case bias_startup_known_rise_other_order {
    # VDDA first: VDDPIX reaches 3.0 V at 11.909 us
    set figures [bias_startup::case [ok_table other [ok_rows 80e-6 1.8 vdda]]]
    expr {[near [dict get $figures rise_us] 68.097 0.01] && [dict get $figures low_ok] == 1}
}
case bias_startup_early_bias_ok_is_not_low {
    set figures [bias_startup::case [ok_table early [ok_rows 5e-6]]]
    expr {[dict get $figures low_ok] == 0 && [dict get $figures rise_us] < 0}
}
case bias_startup_high_level_below_range_fails {
    raises {bias_startup::case [ok_table weak [ok_rows 80e-6 1.5]]}
}
case bias_startup_garbled_table_fails {
    set path [ok_table garbled {{0 0 0 0 0} {1e-6 3.3 nan 0 1e-6}}]
    raises {bias_startup::case $path}
}
case bias_startup_missing_table_fails {
    raises {bias_startup::case [file join $root build tests bias_startup none.txt]}
}
