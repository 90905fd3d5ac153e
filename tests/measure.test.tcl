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
    set expected [expr {sqrt(2e-8 + (2.08e-4) ** 2 + 1e-8 + 1e-8) * 1e6}]
    expr {[near [dict get $values column_uv] 141.421 0.01] && [near [dict get $values autozero_uv] 208.0 0.01]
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
