# benches/trim.tcl on stand-ins of known threshold
source [file join $root tests stand_in.tcl]

proc run_trim {name offset step {netlist cells.spice} {gain 1}} {
    return [run_stand_in trim $name $offset $step $netlist $gain]
}
case trim_known_positive_offset {
    set values [run_trim positive 7.3e-3 2e-3]
    expr {[near [dict get $values error_before_mv] 8.3 0.05] && [near [dict get $values error_after_mv] 0.3 0.05]
          && [near [dict get $values step_mv] 2.0 0.01] && [dict get $values code] == 12}
}
case trim_known_negative_offset {
    set values [run_trim negative -7.3e-3 2e-3]
    expr {[near [dict get $values error_before_mv] -6.3 0.05] && [near [dict get $values error_after_mv] -0.3 0.05]
          && [dict get $values code] == 19}
}
case trim_rounds_not_truncates {
    # codes 11 and 12 leave -1.1 and +0.9 mV, so a truncating search would end at 11
    set values [run_trim rounding 7.9e-3 2e-3]
    expr {[near [dict get $values error_after_mv] 0.9 0.05] && [dict get $values code] == 12}
}
case trim_missing_netlist_fails {
    raises {run_trim missing 0 2e-3 no_such.spice}
}
case trim_wrong_stage_gain_fails {
    raises {run_trim half_gain 0 2e-3 cells.spice 0.5}
}
