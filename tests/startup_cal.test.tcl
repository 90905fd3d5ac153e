# benches/startup_cal.tcl: the start-up search from bias_ok on stand-ins of known threshold, and its
# reading of bias_ok and cal
source [file join $root tests stand_in.tcl]
source [file join $root benches startup_cal.tcl]
source [file join $root benches logic_loop.tcl]

proc run_startup {name offset step {netlist cells.spice}} {
    return [run_stand_in startup_cal $name $offset $step $netlist 1]
}

# a table of time, vdda, vddpix, bias_ok and cal in folder/name.txt, from lists of (time bias_ok cal)
proc startup_table {name points} {
    global root
    set folder [file join $root build tests startup_cal tables]
    file mkdir $folder
    set path [file join $folder $name.txt]
    set handle [open $path w]
    foreach {time ok cal} $points {
        puts $handle "$time 1.8 3.3 $ok $cal"
    }
    close $handle
    return $path
}

case startup_cal_known_positive_offset {
    # the stand-in's bias_ok rises at 40 us, 27.99 us after VDDPIX is up; the first clock edge after
    # it is at 40.05 us, and the logic holds its code 34 clocks later
    set values [run_startup positive 7.3e-3 2e-3]
    expr {[dict get $values code] == 12 && [near [dict get $values error_mv] 0.3 0.05]
          && [dict get $values clocks] == 34 && [near [dict get $values ok_us] 27.99 0.02]}
}
case startup_cal_known_negative_offset {
    set values [run_startup negative -7.3e-3 2e-3]
    expr {[dict get $values code] == 19 && [near [dict get $values error_mv] -0.3 0.05]}
}
case startup_cal_missing_netlist_fails {
    raises {run_startup missing 0 2e-3 no_such.spice}
}
case startup_cal_reads_bias_ok_and_cal {
    set path [startup_table known {0 0 0  39.99e-6 0 0  40.01e-6 1.8 0  41e-6 1.8 0  41.02e-6 1.8 1.8
        44.5e-6 1.8 1.8  44.52e-6 1.8 0  50e-6 1.8 0}]
    set figures [startup_cal::figures $path 0.9]
    expr {[near [dict get $figures ok_rise] 40e-6 1e-10] && [near [dict get $figures cal_rise] 41.01e-6 1e-10]
          && [near [dict get $figures cal_fall] 44.51e-6 1e-10]}
}
case startup_cal_bias_ok_glitch_fails {
    set path [startup_table glitch {0 0 0  10e-6 1.8 0  11e-6 0 0  40e-6 1.8 0  41e-6 1.8 1.8  44e-6 1.8 0}]
    raises {startup_cal::figures $path 0.9}
}
case startup_cal_cal_before_bias_ok_fails {
    set path [startup_table early {0 0 0  10e-6 0 1.8  20e-6 0 0  40e-6 1.8 0  50e-6 1.8 0}]
    raises {startup_cal::figures $path 0.9}
}
case startup_cal_second_search_fails {
    set path [startup_table twice {0 0 0  40e-6 1.8 0  41e-6 1.8 1.8  44e-6 1.8 0  45e-6 1.8 1.8  48e-6 1.8 0}]
    raises {startup_cal::figures $path 0.9}
}
case startup_cal_garbled_table_fails {
    set path [file join $root build tests startup_cal tables garbled.txt]
    set handle [open $path w]
    puts $handle "0 1.8 3.3 0 0\n1e-6 1.8 nan 0"
    close $handle
    raises {startup_cal::figures $path 0.9}
}
case startup_cal_missing_table_fails {
    raises {startup_cal::figures [file join $root build tests startup_cal tables none.txt] 0.9}
}
case startup_cal_clocks_from_the_first_edge_after_bias_ok {
    # edges at 40.05 and 40.15 us; cal falls 4.5 ns after the edge at 43.45 us
    expr {[logic_loop::clocks 40.0e-6 43.4545e-6] == 34 && [logic_loop::clocks 40.06e-6 43.4545e-6] == 33}
}
