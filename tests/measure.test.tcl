# log figures
case log_reads_figures {
    set values [measure::log_values [file join $cases row_cycle.log]]
    expr {[measure::require $values out_dim out_sat] eq {0.421 0.893}}
}
case log_missing_fails {
    raises {measure::log_values [file join $cases no_such.log]}
}
case log_failed_measure_fails {
    set values [measure::log_values [file join $cases garbled.log]]
    raises {measure::require $values out_mid}
}
case log_absent_figure_fails {
    set values [measure::log_values [file join $cases row_cycle.log]]
    raises {measure::require $values out_nowhere}
}

# rise and flags
case rise_min_known {
    near [measure::rise_min {0.421 0.712 0.893}] 0.181 1e-12
}
case rise_min_other_order {
    near [measure::rise_min {0.421 0.893 0.712}] -0.181 1e-12
}
case rise_min_needs_two {
    raises {measure::rise_min {0.5}}
}
case flags_match_known {
    expr {[measure::flags_match {0.02 1.78 1.79} {0 1 1} 0.9] == 1}
}
case flags_match_swapped {
    expr {[measure::flags_match {1.78 0.02 1.79} {0 1 1} 0.9] == 0}
}
case flags_match_short_fails {
    raises {measure::flags_match {0.02 1.78} {0 1 1} 0.9}
}

# crossing
case crossing_known {
    near [measure::crossing {0 1 2 3} {0 0.5 1.0 1.5} 0.9] 1.8 1e-12
}
case crossing_falling_fails {
    raises {measure::crossing {0 1 2 3} {1.5 1.0 0.5 0} 0.9}
}
case crossing_unequal_lists_fails {
    raises {measure::crossing {0 1 2} {0 1} 0.5}
}

# knee of a rising trace
proc knee_trace {knee late} {
    set times {}
    set levels {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 0.01}]
        lappend times $time
        lappend levels [expr {$time < $knee ? $time : $knee + $late * ($time - $knee)}]
    }
    return [list $times $levels]
}
case half_slope_known {
    lassign [knee_trace 4.0 0.1] times levels
    near [measure::half_slope $times $levels 0.5] 4.0 0.1
}
case half_slope_moves_with_knee {
    lassign [knee_trace 2.0 0.1] times levels
    near [measure::half_slope $times $levels 0.5] 2.0 0.1
}
case half_slope_straight_fails {
    lassign [knee_trace 20.0 0.1] times levels
    raises {measure::half_slope $times $levels 0.5}
}
case half_slope_falling_fails {
    lassign [knee_trace 4.0 0.1] times levels
    set falling {}
    foreach level $levels {
        lappend falling [expr {-$level}]
    }
    raises {measure::half_slope $times $falling 0.5}
}

# staircase
case dnl_straight {
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        lappend levels [expr {2.0 * $code}]
    }
    near [measure::dnl $levels] 0.0 1e-12
}
case dnl_doubled_step {
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        lappend levels [expr {$code + ($code >= 16)}]
    }
    near [measure::dnl $levels] [expr {2.0 / (32.0 / 31.0) - 1.0}] 1e-12
}
case dnl_flat_fails {
    raises {measure::dnl {1 1 1 1}}
}

# waveform tables
case table_reads_rows {
    expr {[llength [measure::table [file join $cases knee.txt] 2]] == 3}
}
case table_garbled_fails {
    raises {measure::table [file join $cases garbled.log] 2}
}
case table_missing_fails {
    raises {measure::table [file join $cases no_such.txt] 2}
}

# noise summaries
case noise_devices_known {
    set devices [measure::noise_devices [file join $cases noise_summary.txt] {}]
    expr {[dict size $devices] == 3 && [dict get $devices xota.xm5.sky130_fd_pr__nfet_01v8] == 2e-4
          && [dict get $devices xsampler.xmazn.sky130_fd_pr__nfet_01v8_lvt] == 1e-4}
}
case noise_devices_keeps_sign {
    set devices [measure::noise_devices [file join $cases noise_summary.txt] {}]
    expr {[dict get $devices xcore.xpixel.xm1.sky130_fd_pr__nfet_g5v0d10v5] < 0}
}
case noise_devices_gds {
    set devices [measure::noise_devices [file join $cases switches.txt] {\[gds\]}]
    expr {[dict get $devices xcore.xpixel.xm1] == 1e-4}
}
case noise_devices_garbled_fails {
    raises {measure::noise_devices [file join $cases garbled.log] {}}
}
case in_groups_known {
    expr {[measure::in_groups xcore.xpixel.xm1.model {xota xcore.xpixel}] && ![measure::in_groups xcore.xpixel.xm10.model {xcore.xpixel.xm1}]}
}

# read_noise post on summaries with known contributions
proc run_post {script folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_TEMP) 27
    set env(SIGNOFF_VDD) 1.8
    return [measure::log_values_text [exec tclsh [file join $root benches $script] 2>@1]]
}
case read_noise_known {
    set values [run_post read_noise.tcl [file join $cases read_noise]]
    set autozero [expr {(0.62 + 0.232) / 0.62 * 1e-4}]
    set expected [expr {sqrt(2e-8 + $autozero ** 2 + 1e-8 + 1e-8) * 1e6}]
    expr {[near [dict get $values column_uv] 141.421 0.01] && [near [dict get $values autozero_uv] [expr {$autozero * 1e6}] 0.01]
          && [near [dict get $values hg_uv] $expected 0.01]}
}
case read_noise_switch_from_on_resistance {
    set values [run_post read_noise.tcl [file join $cases read_noise_switch]]
    set switch_power [expr {1.380649e-23 * 300.15 / 1e-12}]
    near [dict get $values column_uv] [expr {sqrt(2.0 * (1e-8 + $switch_power)) * 1e6}] 0.01
}
case read_noise_negative_fails {
    raises {run_post read_noise.tcl [file join $cases read_noise_negative]}
}
case read_noise_missing_fails {
    raises {run_post read_noise.tcl [file join $cases no_such_folder]}
}

# trim_dac post: a staircase with a half step extra at the middle code
case trim_dac_known {
    set values [run_post trim_dac.tcl [file join $cases trim_dac_straight]]
    near [dict get $values dnl_lsb] [expr {1.5 / (15.75 / 31.0 * 2) - 1.0}] 1e-6
}
case trim_dac_short_fails {
    raises {run_post trim_dac.tcl [file join $cases trim_dac_short]}
}

# settling of a first-order step: 0.5 V with a 50 ns time constant settles to 0.5 mV in 50 ns x ln(1000)
proc first_order {start level step tau} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend values [expr {$time < $start ? $level : $level + $step * (1 - exp(-($time - $start) / $tau))}]
    }
    return [list $times $values]
}
case settle_time_known {
    lassign [first_order 100e-9 0.4 0.5 50e-9] times values
    near [measure::settle_time $times $values 100e-9 0.9 0.5e-3] [expr {50e-9 * log(1000)}] 1e-9
}
case settle_time_falling_step {
    lassign [first_order 100e-9 0.9 -0.5 100e-9] times values
    near [measure::settle_time $times $values 100e-9 0.4 0.5e-3] [expr {100e-9 * log(1000)}] 1e-9
}
case settle_time_unsettled_fails {
    lassign [first_order 100e-9 0.4 0.5 1e-6] times values
    raises {measure::settle_time $times $values 100e-9 0.9 0.5e-3}
}
case settle_time_no_step_fails {
    lassign [first_order 100e-9 0.9 0.0 50e-9] times values
    raises {measure::settle_time $times $values 100e-9 0.9 0.5e-3}
}

# phase margin of a two-pole loop, against the exact crossing found by bisection
proc two_pole {gain pole1 pole2 sign} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set index 0} {$index <= 1400} {incr index} {
        set frequency [expr {10 ** (1 + $index / 200.0)}]
        set a [expr {$frequency / $pole1}]
        set b [expr {$frequency / $pole2}]
        set denominator_real [expr {1 - $a * $b}]
        set denominator_imaginary [expr {$a + $b}]
        set scale [expr {$sign * $gain / ($denominator_real ** 2 + $denominator_imaginary ** 2)}]
        lappend frequencies $frequency
        lappend reals [expr {$scale * $denominator_real}]
        lappend imaginaries [expr {-$scale * $denominator_imaginary}]
    }
    return [list $frequencies $reals $imaginaries]
}
proc two_pole_margin {gain pole1 pole2} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $pole1) ** 2) * (1 + ($middle / $pole2) ** 2))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {180 - (atan($low / $pole1) + atan($low / $pole2)) * 180 / acos(-1)}]
}
case phase_margin_known {
    lassign [two_pole 1000 1e3 5e6 1] frequencies reals imaginaries
    lassign [measure::phase_margin $frequencies $reals $imaginaries] margin crossing
    expr {[near $margin [two_pole_margin 1000 1e3 5e6] 0.2] && [near $crossing 0.98e6 0.05e6]}
}
case phase_margin_low {
    lassign [two_pole 1000 1e3 0.5e6 1] frequencies reals imaginaries
    near [lindex [measure::phase_margin $frequencies $reals $imaginaries] 0] [two_pole_margin 1000 1e3 0.5e6] 0.2
}
case phase_margin_wrong_sign_fails {
    lassign [two_pole 1000 1e3 5e6 -1] frequencies reals imaginaries
    raises {measure::phase_margin $frequencies $reals $imaginaries}
}
case phase_margin_no_crossing_fails {
    lassign [two_pole 1e9 1e3 5e6 1] frequencies reals imaginaries
    raises {measure::phase_margin $frequencies $reals $imaginaries}
}
case window_mean_known {
    near [measure::window_mean {0 1 2 3 4} {5 6 7 8 9} 1 3] 7.0 1e-12
}
case window_mean_empty_fails {
    raises {measure::window_mean {0 1 2} {5 6 7} 5 6}
}

# loop posts: the worst of unequal loops, in both orders, and a wrong DC level that fails
proc write_loop {folder index gain pole2 error_mv} {
    lassign [two_pole $gain 1e3 $pole2 1] frequencies reals imaginaries
    set handle [open [file join $folder loop_$index] w]
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        puts $handle "$frequency $real $imaginary"
    }
    close $handle
    set handle [open [file join $folder run.log] a]
    puts $handle "follower_error_mv_$index = $error_mv"
    close $handle
}
proc loop_case {name first second {error_mv 1.0}} {
    global root
    set folder [file join $root build tests loops $name]
    file delete -force $folder
    file mkdir $folder
    write_loop $folder 0 1000 $first $error_mv
    write_loop $folder 1 1000 $second 1.0
    return $folder
}
proc run_loop_post {folder count limit} {
    global root env
    set env(SIGNOFF_DIR) $folder
    return [measure::log_values_text [exec tclsh [file join $root benches loop_margin.tcl] $count $limit 2>@1]]
}
case loop_post_worst_second {
    set values [run_loop_post [loop_case second 5e6 0.5e6] 2 20]
    near [dict get $values phase_margin_deg] [two_pole_margin 1000 1e3 0.5e6] 0.2
}
case loop_post_worst_first {
    set values [run_loop_post [loop_case first 0.5e6 5e6] 2 20]
    near [dict get $values phase_margin_deg] [two_pole_margin 1000 1e3 0.5e6] 0.2
}
case loop_post_level_error_fails {
    raises {run_loop_post [loop_case level 5e6 5e6 35.0] 2 20}
}
case loop_post_missing_loop_fails {
    raises {run_loop_post [loop_case missing 5e6 5e6] 3 20}
}

# worst of several figures
case worst_lowest_both_orders {
    expr {[measure::worst lowest {3.9 2.1 5.5}] == 2.1 && [measure::worst lowest {5.5 2.1 3.9}] == 2.1}
}
case worst_magnitude_both_orders {
    expr {[measure::worst largest_magnitude {0.2 -0.7 0.5}] == 0.7 && [measure::worst largest_magnitude {-0.7 0.5 0.2}] == 0.7}
}
case worst_unknown_rule_fails {
    raises {measure::worst highest {1 2}}
}
case worst_post_missing_figure_fails {
    global env root cases
    set env(SIGNOFF_DIR) $cases
    raises {exec tclsh [file join $root benches worst.tcl] column_ua lowest column_ua_a column_ua_b}
}

# posts of row_cycle, full_well and buffer_step on written inputs of known answer
proc post_folder {name} {
    global root
    set folder [file join $root build tests posts $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
source [file join $root benches row_cycle.tcl]
proc row_cycle_values {mid sat} {
    set values {}
    foreach {name value} [list out_dim 0.47 out_mid $mid out_sat $sat gain_dim 0.001 gain_mid 1.8 gain_sat 1.8 \
            out_below 0.63 out_above 0.67 gain_below 0.001 gain_above 1.8 out_tensat 1.4 gain_tensat 1.8 out_dim_after 0.471 \
            high_dark 0.451 low_dark 0.670 high_dark_after 0.452 low_dark_after 0.668 \
            column_start 1.217 column_end 1.1933 pd_start 1.438 pd_end 1.414 supply_ua 49.3 switch_na 0.51] {
        dict set values $name $value
    }
    return $values
}
case row_cycle_figures_known {
    set figures [row_cycle::figures [row_cycle_values 0.78 1.01] 0.9]
    expr {[near [dict get $figures rise_min_mv] 230.0 1e-6] && [dict get $figures select_ok] == 1
          && [near [dict get $figures switch_rise_mv] 40.0 1e-6] && [near [dict get $figures column_slope] [expr {0.0237 / 0.024}] 1e-9]
          && [near [dict get $figures low_dark_shift_mv] -2.0 1e-6] && [near [dict get $figures supply_ua] 49.3 1e-9]}
}
case row_cycle_figures_falling_reading {
    near [dict get [row_cycle::figures [row_cycle_values 1.01 0.78] 0.9] rise_min_mv] -230.0 1e-6
}
case row_cycle_figures_missing_fails {
    raises {row_cycle::figures [dict create out_dim 0.47] 0.9}
}
case row_cycle_figures_dim_selects_low_gain {
    set values [row_cycle_values 0.78 1.01]
    dict set values gain_dim 1.8
    expr {[dict get [row_cycle::figures $values 0.9] select_ok] == 0}
}

# a knee at 5 fC (2 nA for 2.5 us from 10.6 us) and a ladder that reaches 0.90 V at 116 fC
proc full_well_case {name gain_end {flags {}}} {
    set folder [post_folder $name]
    set text ""
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {10.0e-6 + $step * 1e-9}]
        set charge [expr {max(0.0, $time - 10.6e-6) * 2e-9}]
        set level [expr {$charge < 5e-15 ? 0.45 + 0.075e15 * $charge : 0.45 + 0.375 + 0.075e15 / 40 * ($charge - 5e-15)}]
        append text "$time $level\n"
    }
    write_file [file join $folder knee.txt] $text
    set log "knee_current = 2e-09 from=1.1e-05 to=1.5e-05\nknee_gain_end = $gain_end\n"
    set index 0
    foreach charge {11e-15 17.6e-15 27.5e-15 44e-15 66e-15 88e-15 104.5e-15 121e-15 143e-15 176e-15 220e-15} {
        incr index
        set flag [expr {$index in $flags ? 0.001 : 1.8}]
        append log "charge_$index = $charge\nladder_$index = [expr {0.80 + 2.0e12 * ($charge - 66e-15)}]\nladder_gain_$index = $flag\n"
    }
    write_file [file join $folder run.log] $log
    return $folder
}
case full_well_post_known {
    set values [run_post full_well.tcl [full_well_case full_well 0.0004]]
    expr {[near [dict get $values high_fc] 5.0 0.1] && [near [dict get $values low_fc] 116.0 1e-6]
          && [near [dict get $values ratio] 23.2 0.5] && [near [dict get $values gain_ratio] 37.5 0.5]
          && [near [dict get $values low_uv_per_fc] 2000.0 1e-6]}
}
case full_well_post_gain_flipped_fails {
    raises {run_post full_well.tcl [full_well_case full_well_flipped 1.8]}
}
case full_well_post_high_gain_row_fails {
    raises {run_post full_well.tcl [full_well_case full_well_high_gain_row 0.0004 {7}]}
}
case full_well_post_far_row_on_high_gain_passes {
    set values [run_post full_well.tcl [full_well_case full_well_far_row 0.0004 {1}]]
    near [dict get $values low_fc] 116.0 1e-6
}

# corner decks and the ngspice runner
case corner_deck_replaces_include {
    global env root
    set env(SIGNOFF_HEADER) /nowhere/header.spice
    set env(SIGNOFF_NETLIST) /nowhere/cells.spice
    set folder [post_folder corner_deck]
    write_file [file join $folder template.sp] "title\n.include ../spice/column.sp\n.param a = 1\n"
    set deck [measure::corner_deck [file join $folder template.sp] [file join $folder out] spice/column.sp {{.param a = 1} {.param a = 2}}]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    expr {[string first ".include /nowhere/header.spice\n.include /nowhere/cells.spice\n" $text] > 0
          && [string first ".param a = 2" $text] > 0 && [string first "../spice" $text] < 0}
}
case corner_deck_without_include_fails {
    set folder [post_folder corner_deck_bare]
    write_file [file join $folder template.sp] "title\n.param a = 1\n"
    raises {measure::corner_deck [file join $folder template.sp] [file join $folder out] spice/column.sp {}}
}
case corner_deck_missing_replacement_fails {
    set folder [post_folder corner_deck_replacement]
    write_file [file join $folder template.sp] "title\n.include ../spice/column.sp\n"
    raises {measure::corner_deck [file join $folder template.sp] [file join $folder out] spice/column.sp {{.param b = 1} {.param b = 2}}}
}
case ngspice_divider_known {
    set folder [post_folder ngspice_divider]
    write_file [file join $folder divider.sp] "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n"
    set values [measure::log_values_text [measure::ngspice [file join $folder divider.sp]]]
    near [lindex [measure::require $values middle] 0] 0.75 1e-9
}
case ngspice_bad_deck_fails {
    set folder [post_folder ngspice_bad]
    write_file [file join $folder bad.sp] "bad\nv1 a 0 1\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    raises {measure::ngspice [file join $folder bad.sp]}
}
case ngspice_missing_deck_fails {
    raises {measure::ngspice [file join [post_folder ngspice_missing] none.sp]}
}

# steps of 0.5 V with 50 and 70 ns time constants settle in 345 and 484 ns, in either order
proc step_case {name rise_tau fall_tau} {
    set folder [post_folder $name]
    set text ""
    for {set step 0} {$step <= 7000} {incr step} {
        set time [expr {$step * 1e-9}]
        if {$time < 1e-6} {
            set level 0.4
        } elseif {$time < 4e-6} {
            set level [expr {0.9 - 0.5 * exp(-($time - 1e-6) / $rise_tau)}]
        } else {
            set level [expr {0.4 + 0.5 * exp(-($time - 4e-6) / $fall_tau) - 0.5 * exp(-3e-6 / $rise_tau)}]
        }
        append text "$time $level\n"
    }
    write_file [file join $folder step.txt] $text
    return $folder
}
case buffer_step_post_slow_fall {
    set values [run_post buffer_step.tcl [step_case slow_fall 50e-9 70e-9]]
    expr {[near [dict get $values settle_ns] [expr {70 * log(1000)}] 1.0] && [near [dict get $values settle_rise_ns] [expr {50 * log(1000)}] 1.0]}
}
case buffer_step_post_slow_rise {
    near [dict get [run_post buffer_step.tcl [step_case slow_rise 70e-9 50e-9]] settle_ns] [expr {70 * log(1000)}] 1.0
}
case buffer_step_post_unsettled_fails {
    raises {run_post buffer_step.tcl [step_case unsettled 2e-6 50e-9]}
}

# trim placement: groups 1 to 16 symmetric about (10, 10) on a 2 um grid, then one unit moved
source [file join $root benches trim_placement.tcl]
proc placement_case {name {moved {}}} {
    set folder [post_folder $name]
    set lines {"# unit kind column row x_um y_um"}
    set index 0
    foreach {size points} {
        1 {{10 10}}
        2 {{8 10} {12 10}}
        4 {{10 8} {10 12} {6 10} {14 10}}
        8 {{8 8} {12 12} {8 12} {12 8} {6 6} {14 14} {6 14} {14 6}}
        16 {{4 4} {16 16} {4 16} {16 4} {4 10} {16 10} {10 4} {10 16} {6 8} {14 12} {6 12} {14 8} {8 6} {12 14} {8 14} {12 6}}
        d {{-10 -10} {30 30}}
    } {
        foreach point $points {
            incr index
            if {"$size $index" eq [lrange $moved 0 1]} {
                set point [list [expr {[lindex $point 0] + [lindex $moved 2]}] [expr {[lindex $point 1] + [lindex $moved 3]}]]
            }
            lappend lines "unit$index $size 0 0 [lindex $point 0] [lindex $point 1]"
        }
    }
    write_file [file join $folder placement.txt] [join $lines \n]
    return [file join $folder placement.txt]
}
case placement_symmetric_known {
    set units [trim_placement::units [placement_case placement_symmetric]]
    expr {[near [trim_placement::centroid_offset $units] 0.0 1e-9] && [near [trim_placement::gradient_dnl $units 0.01] 0.0 1e-9]}
}
case placement_moved_unit_known {
    set units [trim_placement::units [placement_case placement_moved_x {16 31 10 0}]]
    set lsb [expr {31.1 / 31}]
    expr {[near [trim_placement::centroid_offset $units] 0.625 1e-9]
          && [near [trim_placement::gradient_dnl $units 0.01] [expr {1.1 / $lsb - 1}] 1e-9]}
}
case placement_moved_unit_other_axis {
    set units [trim_placement::units [placement_case placement_moved_y {16 31 0 -10}]]
    set lsb [expr {30.9 / 31}]
    near [trim_placement::gradient_dnl $units 0.01] [expr {1.0 - 0.9 / $lsb}] 1e-9
}
case placement_garbled_fails {
    set folder [post_folder placement_garbled]
    write_file [file join $folder placement.txt] "unit1 1 0 0 ten 10\n"
    raises {trim_placement::units [file join $folder placement.txt]}
}
case placement_short_group_fails {
    set path [placement_case placement_short]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    write_file $path [join [lrange $lines 0 end-3] \n]
    raises {trim_placement::units $path}
}
case placement_missing_fails {
    raises {trim_placement::units [file join [post_folder placement_none] none.txt]}
}
case placement_drawn_units_known {
    set folder [post_folder placement_netlist]
    write_file [file join $folder core.spice] [join {
        "X0 unit1 ib vdda vdda sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=16"
        "X1 a ib vdda vdda sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=16"
        "X2 a trim4b raise a sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15"
        "X3 b ib vdda vdda sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=16.5"
        "C0 a vss 1.2f"} \n]
    expr {[trim_placement::drawn_units [file join $folder core.spice]] == 2}
}
case placement_drawn_units_missing_fails {
    raises {trim_placement::drawn_units [file join [post_folder placement_no_netlist] none.spice]}
}

# inner nets of a drawn cell
case inner_net_schematic {
    expr {[measure::inner_net [file join $root build netlist core.spice] xdut xcomparator.outa] eq "xdut.xcomparator.outa"}
}
case inner_net_extracted {
    set folder [post_folder inner_net]
    write_file [file join $folder core.spice] ".subckt core vdda vss\nX0 xcomparator_outa xcomparator_outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n"
    expr {[measure::inner_net [file join $folder core.spice] xdut xcomparator.outb] eq "xdut.xcomparator_outb"}
}
case inner_net_absent_fails {
    set folder [post_folder inner_net_absent]
    write_file [file join $folder core.spice] ".subckt core vdda vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n"
    raises {measure::inner_net [file join $folder core.spice] xdut xcomparator.outa}
}

# values that a deck echoes as "result NAME VALUE"
proc result_deck {name lines} {
    set folder [post_folder $name]
    set deck [file join $folder deck.sp]
    write_file $deck "* results\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n$lines\n.endc\n.end\n"
    return $deck
}
case results_known_values {
    set deck [result_deck results_known "let x = 2.5\necho result first \$&x\necho result second -4e-3"]
    set values [measure::results $deck {first second}]
    expr {[near [dict get $values first] 2.5 1e-9] && [near [dict get $values second] -4e-3 1e-12]}
}
case results_missing_name_fails {
    set deck [result_deck results_missing "echo result first 1"]
    raises {measure::results $deck {first second}}
}
case results_garbled_value_fails {
    set deck [result_deck results_garbled "echo result first 1\necho result second none"]
    raises {measure::results $deck {first second}}
}

# reset bench: rejection of a step after RST opens, dark offset and black sun
source [file join $root benches reset_sample.tcl]
proc reset_values {args} {
    set values [dict create pd_dark 1.423 pd_step 1.403 held_dark 0.405 held_step 0.406 out_dark 0.4055 gain_dark 0.001 \
        vrefs_level 0.40 vthr_level 0.60 held_mid 0.89 held_sat 0.95 held_hundred 1.39 held_thousand 1.38 \
        gain_mid 1.8 gain_sat 1.8 gain_hundred 1.8 gain_thousand 1.8 out_hundred 1.43 out_thousand 1.42]
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}
case reset_figures_known {
    set figures [reset_sample::figures [reset_values] 0.9]
    expr {[near [dict get $figures step_rejection] 0.05 1e-9] && [near [dict get $figures step_mv] 20.0 1e-9]
          && [near [dict get $figures dark_offset_mv] 5.5 1e-9] && [dict get $figures black_sun_select_ok] == 1
          && [near [dict get $figures black_sun_margin_mv] 290.0 1e-9] && [near [dict get $figures black_sun_full_scale_mv] 520.0 1e-9]}
}
case reset_figures_uncancelled_step {
    near [dict get [reset_sample::figures [reset_values held_step 0.4218] 0.9] step_rejection] 0.84 1e-9
}
case reset_figures_reading_falls_with_step {
    near [dict get [reset_sample::figures [reset_values held_step 0.404] 0.9] step_rejection] -0.05 1e-9
}
case reset_figures_step_upward_fails {
    raises {reset_sample::figures [reset_values pd_dark 1.403 pd_step 1.423] 0.9}
}
case reset_figures_worst_of_both_orders {
    set first [reset_sample::figures [reset_values out_hundred 0.95 out_thousand 1.42 held_mid 0.62 held_sat 0.95] 0.9]
    set second [reset_sample::figures [reset_values out_hundred 1.42 out_thousand 0.95 held_mid 0.95 held_sat 0.62] 0.9]
    expr {[near [dict get $first black_sun_full_scale_mv] 50.0 1e-9] && [near [dict get $second black_sun_full_scale_mv] 50.0 1e-9]
          && [near [dict get $first black_sun_margin_mv] 20.0 1e-9] && [near [dict get $second black_sun_margin_mv] 20.0 1e-9]}
}
case reset_figures_black_sun_on_high_gain {
    expr {[dict get [reset_sample::figures [reset_values gain_sat 0.02] 0.9] black_sun_select_ok] == 0}
}
case reset_figures_dark_on_low_gain_fails {
    raises {reset_sample::figures [reset_values gain_dark 1.8] 0.9}
}
case reset_figures_missing_fails {
    raises {reset_sample::figures [dict remove [reset_values] held_step] 0.9}
}
case reset_figures_failed_measure_fails {
    raises {reset_sample::figures [reset_values out_thousand failed] 0.9}
}
