source [file join [file dirname [info script]] measure.tcl]

set values [measure::log_values [file join $env(SIGNOFF_DIR) run.log]]
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

lassign [measure::require $values out_dim out_mid out_sat] dim mid sat
lassign [measure::require $values gain_dim gain_mid gain_sat] gain_dim gain_mid gain_sat
puts "rise_min_mv = [expr {1000 * [measure::rise_min [list $dim $mid $sat]]}]"
puts "select_ok = [measure::flags_match [list $gain_dim $gain_mid $gain_sat] {0 1 1} $threshold]"

# switch-over
lassign [measure::require $values out_below out_above gain_below gain_above] below above gain_below gain_above
puts "switch_rise_mv = [expr {1000 * ($above - $below)}]"
puts "switch_flags_ok = [measure::flags_match [list $gain_below $gain_above] {0 1} $threshold]"

# ten times saturation and the rows after a saturating one
lassign [measure::require $values out_tensat gain_tensat out_dim_after] tensat gain_tensat dim_after
puts "tensat_over_full_scale_mv = [expr {1000 * ($tensat - 0.90)}]"
puts "tensat_select_ok = [measure::flags_match [list $gain_tensat] {1} $threshold]"
puts "dim_after_saturation_mv = [expr {1000 * ($dim_after - $dim)}]"
lassign [measure::require $values high_dark low_dark high_dark_after low_dark_after] high low high_after low_after
puts "high_dark_shift_mv = [expr {1000 * ($high_after - $high)}]"
puts "low_dark_shift_mv = [expr {1000 * ($low_after - $low)}]"

# column against photodiode at dark
lassign [measure::require $values column_start column_end pd_start pd_end] column_start column_end pd_start pd_end
if {$pd_end == $pd_start} {
    error "the photodiode did not move in the dim row"
}
puts "column_slope = [expr {($column_end - $column_start) / ($pd_end - $pd_start)}]"
