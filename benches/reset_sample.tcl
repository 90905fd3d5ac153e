source [file join [file dirname [info script]] measure.tcl]

namespace eval reset_sample {}

# the charge step on the photodiode in mV and the move of the high-gain reading over it
proc reset_sample::rejection {values} {
    lassign [measure::require $values pd_dark pd_step held_dark held_step] pd_dark pd_step held_dark held_step
    set step [expr {$pd_dark - $pd_step}]
    if {$step < 0.005} {
        error "the charge step moved the photodiode by [expr {$step * 1000}] mV, not down by some 20 mV"
    }
    return [list step_mv [expr {1000 * $step}] step_rejection [expr {($held_step - $held_dark) / $step}]]
}

# figures of the reset bench from the values that its deck printed
proc reset_sample::figures {values threshold} {
    set figures [reset_sample::rejection $values]

    # dark reading at the output, on high gain
    lassign [measure::require $values out_dark gain_dark vrefs_level vthr_level] out_dark gain_dark vrefs vthr
    if {$gain_dark > $threshold} {
        error "the dark row selected the low-gain reading"
    }
    lappend figures dark_offset_mv [expr {1000 * ($out_dark - $vrefs)}]

    # black sun: every bright row on low gain, the two brightest at full scale
    set rows {mid sat hundred thousand}
    set flags [measure::require $values {*}[lmap row $rows {string cat gain_ $row}]]
    set held [measure::require $values {*}[lmap row $rows {string cat held_ $row}]]
    lappend figures black_sun_select_ok [measure::flags_match $flags {1 1 1 1} $threshold]
    lappend figures black_sun_margin_mv [expr {1000 * ([tcl::mathfunc::min {*}$held] - $vthr)}]
    lassign [measure::require $values out_hundred out_thousand] hundred thousand
    lappend figures black_sun_full_scale_mv [expr {1000 * (min($hundred, $thousand) - 0.90)}]
    return $figures
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set values [measure::log_values [file join $env(SIGNOFF_DIR) run.log]]
    if {[catch {reset_sample::figures $values [expr {$env(SIGNOFF_VDD) / 2.0}]} figures]} {
        puts stderr "reset_sample: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
