# benches/cal_replay.tcl: the logic's search through d_cosim on stand-ins of known threshold
source [file join $root tests stand_in.tcl]

proc run_replay {name offset step {netlist cells.spice}} {
    return [run_stand_in cal_replay $name $offset $step $netlist 1]
}
case cal_replay_known_positive_offset {
    set values [run_replay positive 7.3e-3 2e-3]
    expr {[dict get $values code] == 12 && [near [dict get $values error_after_mv] 0.3 0.05]
          && [dict get $values clocks] == 35}
}
case cal_replay_known_negative_offset {
    set values [run_replay negative -7.3e-3 2e-3]
    expr {[dict get $values code] == 19 && [near [dict get $values error_after_mv] -0.3 0.05]}
}
case cal_replay_offset_beyond_the_top_ends_at_31 {
    set values [run_replay beyond -40e-3 2e-3]
    expr {[dict get $values code] == 31 && [near [dict get $values error_after_mv] -9.0 0.05]}
}
case cal_replay_missing_netlist_fails {
    raises {run_replay missing 0 2e-3 no_such.spice}
}
