# benches/cal_replay.tcl: the logic's search through d_cosim on stand-ins of known threshold
proc run_replay {name offset step {netlist cells.spice}} {
    global root cases env
    set folder [file join $root build tests cal_replay $name]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open [file join $cases trim header.spice]]
    set text [read $handle]
    close $handle
    set handle [open $header w]
    puts $handle [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $text]
    puts $handle ".param fake_offset=$offset fake_step=$step fake_gain=1"
    close $handle
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) [file join $cases trim $netlist]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
    return [measure::log_values_text [exec tclsh [file join $root benches cal_replay.tcl] 2>@1]]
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
