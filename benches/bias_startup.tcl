source [file join [file dirname [info script]] measure.tcl]

namespace eval bias_startup {
    variable cases {vddpix_first_1us vdda_first_1us vddpix_first_10us vdda_first_10us vddpix_first_1ms vdda_first_1ms}

    # bottoms of the supply ranges
    variable vddpix_min 3.0
    variable vdda_min 1.62
}

# time of the last rise of a trace through a level, after which it stays at or above it
proc bias_startup::last_rise {times values level} {
    if {[lindex $values end] < $level} {
        error "the trace ends below $level"
    }
    set index [expr {[llength $values] - 1}]
    while {$index > 0 && [lindex $values $index-1] >= $level} {
        incr index -1
    }
    if {$index == 0} {
        return [lindex $times 0]
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set y0 [lindex $values $index-1]
    set y1 [lindex $values $index]
    return [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
}

# bias_ok figures of one case from its ok_CASE.txt: time, vddpix, vdda, bias_ok, column current
proc bias_startup::case {path} {
    variable vddpix_min
    variable vdda_min

    set times {}
    set pixel {}
    set analog {}
    set ok {}
    set column {}
    set ok_over_level {}
    foreach row [measure::table $path 5] {
        foreach word $row {
            if {[string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path: '$row' holds a value that is not finite"
            }
        }
        lassign $row time vddpix vdda bias_ok current
        lappend times $time
        lappend pixel $vddpix
        lappend analog $vdda
        lappend ok $bias_ok
        lappend column $current
        lappend ok_over_level [expr {$bias_ok - 0.9 * $vdda}]
    }
    set final_current [lindex $column end]
    if {$final_current <= 0} {
        error "$path: the column current ends at $final_current A"
    }

    # both supplies in range and the column current settled; 1 uV covers a ramp that ends at the bottom of the range
    set pixel_up [measure::crossing $times $pixel [expr {$vddpix_min - 1e-6}]]
    set analog_up [measure::crossing $times $analog [expr {$vdda_min - 1e-6}]]
    set settled [bias_startup::last_rise $times $column [expr {0.9 * $final_current}]]
    set up [expr {max($pixel_up, $analog_up, $settled)}]

    # low: below 10% of vdda, and within 10 mV of vss while vdda is below 0.1 V
    set low_ok 1
    foreach time $times vdda $analog bias_ok $ok {
        if {$time < $up && $bias_ok > max(0.1 * $vdda, 0.01)} {
            set low_ok 0
        }
    }

    if {[lindex $ok_over_level end] < 0} {
        error "$path: bias_ok ends below 90% of vdda"
    }
    set rise [bias_startup::last_rise $times $ok_over_level 0.0]
    return [dict create rise_us [expr {($rise - $up) * 1e6}] high_frac [expr {[lindex $ok end] / [lindex $analog end]}] low_ok $low_ok]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set folder $env(SIGNOFF_DIR)
    set values [measure::log_values [file join $folder run.log]]

    set column_ua {}
    set rise_us {}
    set high_frac {}
    set low_ok {}
    foreach case $bias_startup::cases {
        lappend column_ua {*}[measure::require $values column_ua_$case]
        set figures [bias_startup::case [file join $folder ok_$case.txt]]
        foreach name {rise_us high_frac low_ok} {
            puts "ok_${name}_$case = [dict get $figures $name]"
            lappend $name [dict get $figures $name]
        }
    }

    puts "column_ua = [tcl::mathfunc::min {*}$column_ua]"
    puts "ok_rise_us = [tcl::mathfunc::max {*}$rise_us]"
    puts "ok_high_frac = [tcl::mathfunc::min {*}$high_frac]"
    puts "ok_low_ok = [tcl::mathfunc::min {*}$low_ok]"
}
