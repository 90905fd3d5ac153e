source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] full_well.tcl]
source [file join [file dirname [info script]] logic_loop.tcl]

namespace eval row_cycle {
    variable benches [file dirname [file normalize [info script]]]
}

# figures of the row cycle from the values that its deck printed
proc row_cycle::figures {values threshold} {
    set figures {}
    lassign [measure::require $values out_dim out_mid out_sat] dim mid sat
    lassign [measure::require $values gain_dim gain_mid gain_sat] gain_dim gain_mid gain_sat
    lappend figures rise_min_mv [expr {1000 * [measure::rise_min [list $dim $mid $sat]]}]
    lappend figures select_ok [measure::flags_match [list $gain_dim $gain_mid $gain_sat] {0 1 1} $threshold]

    # switch-over
    lassign [measure::require $values out_below out_above gain_below gain_above] below above gain_below gain_above
    lappend figures switch_rise_mv [expr {1000 * ($above - $below)}]
    lappend figures switch_flags_ok [measure::flags_match [list $gain_below $gain_above] {0 1} $threshold]

    # ten times saturation and the rows after a saturating one
    lassign [measure::require $values out_tensat gain_tensat out_dim_after] tensat gain_tensat dim_after
    lappend figures tensat_over_full_scale_mv [expr {1000 * ($tensat - 0.90)}]
    lappend figures tensat_select_ok [measure::flags_match [list $gain_tensat] {1} $threshold]
    lappend figures dim_after_saturation_mv [expr {1000 * ($dim_after - $dim)}]
    lassign [measure::require $values high_dark low_dark high_dark_after low_dark_after] high low high_after low_after
    lappend figures high_dark_shift_mv [expr {1000 * ($high_after - $high)}]
    lappend figures low_dark_shift_mv [expr {1000 * ($low_after - $low)}]

    # column against photodiode at dark
    lassign [measure::require $values column_start column_end pd_start pd_end] column_start column_end pd_start pd_end
    if {$pd_end == $pd_start} {
        error "the photodiode did not move in the dim row"
    }
    lappend figures column_slope [expr {($column_end - $column_start) / ($pd_end - $pd_start)}]
    lappend figures supply_ua [lindex [measure::require $values supply_ua] 0]
    lappend figures switch_na [lindex [measure::require $values switch_na] 0]
    return $figures
}

# the text between two markers of the template, the first included and the second not
proc row_cycle::block {text first last} {
    set start [string first $first $text]
    set end [string first $last $text $start]
    if {$start < 0 || $end < 0} {
        error "the row cycle's deck has no block from '$first' to '$last'"
    }
    return [string range $text $start [expr {$end - 1}]]
}

# bench sources that hold the calibration port at a code, cal and spare low
proc row_cycle::code_block {code} {
    set text "* calibration port held at the code that the logic's search left\nvcal cal_drive 0 0\nrcal cal_drive cal 1k\n"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "vtrim$bit trim${bit}_drive 0 $level\nrtrim$bit trim${bit}_drive trim$bit 1k\n"
    }
    append text "vspare spare_drive 0 0\nrspare spare_drive spare 1k\n"
    return $text
}

# the code on the trim pins at a time of the run, and 1 when cal and spare are low there
proc row_cycle::code_lines {at} {
    set text "meas tran cal_at find v(cal) at=$at\nmeas tran spare_at find v(spare) at=$at\n"
    set sum ""
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append text "meas tran trim${bit}_at find v(trim$bit) at=$at\n"
        append sum " + (trim${bit}_at gt supply / 2) * [expr {1 << $bit}]"
    }
    append text "let supply = v(vdda)\[length(v(vdda)) - 1\]\n"
    append text "let logic_code = 0$sum\nlet logic_held = (cal_at lt supply / 2) * (spare_at lt supply / 2)\n"
    append text "print logic_code logic_held\n"
    return $text
}

# both wells at this corner first; then the logic's search alone for its code, the switch-over
# current with that code held, and the whole run with the logic in the loop
proc row_cycle::run {folder threshold} {
    variable benches
    set wells_deck [measure::corner_deck [file join $benches full_well.sp] [file join $folder wells] spice/column.sp {}]
    measure::ngspice $wells_deck
    file rename -force [file rootname $wells_deck].log [file join $folder wells run.log]
    set wells [full_well::wells [file join $folder wells] $threshold]
    set high [dict get $wells high_fc]
    set low [dict get $wells low_fc]

    set template [file join $benches row_cycle.sp]
    set handle [open $template]
    set text [read $handle]
    close $handle
    set wells_line ".param well_high = 5.91f well_low = 114.2f"
    set wells_new [format ".param well_high = %.6gf well_low = %.6gf" $high $low]
    set port [row_cycle::block $text "* calibration port at the mid code" "* rows: settle"]
    set strobe "vcmp cmp_drive 0 pulse(0 {vdd} 5300n 2n 2n 498n 10u)\nrcmp cmp_drive cmp 1k\n"
    set switch [row_cycle::block $text "* switch-over current: bisection" "* whole run"]
    set whole [row_cycle::block $text "* whole run" ".endc"]

    # the logic in place of the calibration port, with the timing generator's strobe into it
    logic_loop::compile [file join $folder logic]
    set with_logic [list $port [logic_loop::netlist ../logic/cal_logic $threshold cmp_logic bias_ok] $strobe "vcmp timing_drive 0 pulse(0 {vdd} 5300n 2n 2n 498n 10u)\n"]

    # the search alone, in the settling row
    set search "save v(cal) v(spare) v(vdda) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)\ntran 1n 4800n 0 5n\n[row_cycle::code_lines 4790n]"
    set deck [measure::corner_deck $template [file join $folder search] spice/column.sp \
        [concat [list $wells_line $wells_new $switch $search $whole ""] $with_logic]]
    set values [measure::log_values_text [measure::ngspice $deck]]
    lassign [measure::require $values logic_code logic_held] code held
    if {$held < 0.5} {
        error "the logic's search had not ended by 4.8 us"
    }
    set code [expr {round($code)}]

    # switch-over current with that code on bench sources
    set deck [measure::corner_deck $template [file join $folder switch] spice/column.sp \
        [list $wells_line $wells_new $port [row_cycle::code_block $code] $whole ""]]
    set values [measure::log_values_text [measure::ngspice $deck]]
    lassign [measure::require $values switch_na below above] switch_na below above

    # whole run with the logic in the loop
    set currents ".param i_below = 0.5n i_above = 0.6n"
    set deck [measure::corner_deck $template [file join $folder row] spice/column.sp \
        [concat [list $wells_line $wells_new $currents [format ".param i_below = %.6g i_above = %.6g" $below $above] \
            $switch "let switch_na = $switch_na\nprint switch_na\n" \
            "print supply_ua\n" "print supply_ua\n[row_cycle::code_lines 109.5u]"] $with_logic]]
    set values [measure::log_values_text [measure::ngspice $deck]]
    lassign [measure::require $values logic_code logic_held] held_code held
    if {$held < 0.5 || round($held_code) != $code} {
        error "the logic left code $code in its search alone but held [expr {round($held_code)}] at the end of the row cycle"
    }
    return [concat [list high_well_fc $high low_well_fc $low logic_code $code] [row_cycle::figures $values $threshold]]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {row_cycle::run $env(SIGNOFF_DIR) [expr {$env(SIGNOFF_VDD) / 2.0}]} figures]} {
        puts stderr "row_cycle: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
