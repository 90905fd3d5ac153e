source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] full_well.tcl]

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

# both wells at this corner first, then the row cycle with its currents taken from them
proc row_cycle::run {folder threshold} {
    variable benches
    set wells_deck [measure::corner_deck [file join $benches full_well.sp] [file join $folder wells] spice/column.sp {}]
    measure::ngspice $wells_deck
    file rename -force [file rootname $wells_deck].log [file join $folder wells run.log]
    set wells [full_well::wells [file join $folder wells] $threshold]
    set high [dict get $wells high_fc]
    set low [dict get $wells low_fc]

    set line ".param well_high = 5.91f well_low = 114.2f"
    set deck [measure::corner_deck [file join $benches row_cycle.sp] [file join $folder row] spice/column.sp \
        [list $line [format ".param well_high = %.6gf well_low = %.6gf" $high $low]]]
    set values [measure::log_values_text [measure::ngspice $deck]]
    return [concat [list high_well_fc $high low_well_fc $low] [row_cycle::figures $values $threshold]]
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
