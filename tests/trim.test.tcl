# benches/trim.tcl on stand-ins of known threshold
source [file join $root tests stand_in.tcl]

proc run_trim {name offset step {netlist cells.spice} {gain 1}} {
    return [run_stand_in trim $name $offset $step $netlist $gain]
}
case trim_known_positive_offset {
    set values [run_trim positive 7.3e-3 2e-3]
    expr {[near [dict get $values error_before_mv] 8.3 0.05] && [near [dict get $values error_after_mv] 0.3 0.05]
          && [near [dict get $values step_mv] 2.0 0.025] && [dict get $values code] == 12}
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
case trim_step_beyond_the_end_brackets_fails {
    # a step of 4 mV puts code 0 64 mV below the mid code, outside the bracket of the ends
    raises {run_trim wide_step 0 4e-3}
}
case trim_missing_netlist_fails {
    raises {run_trim missing 0 2e-3 no_such.spice}
}
case trim_wrong_stage_gain_fails {
    raises {run_trim half_gain 0 2e-3 cells.spice 0.5}
}

# the start-up search's end on a written cal: 1 us after cal falls, or at the end of the run without a
# second run when cal never rises or never falls
proc held_run {name cal} {
    global root env cases
    set env(SIGNOFF_NETLIST) [file join $cases trim cells.spice]
    source [file join $root benches trim_deck.tcl]
    set folder [file join $root build tests trim held_$name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder held.sp]
    set handle [open $deck w]
    puts $handle "* search end on a written cal\nvcal cal 0 pwl($cal)\nrcal cal 0 1k\n.control\nset num_threads=1"
    puts $handle [search_until_held 20e-6 0.9 1e-6]
    puts $handle "let last = time\[length(time) - 1\]\necho result end \$&last\n.endc\n.end"
    close $handle
    set text [measure::ngspice $deck]
    return [list [dict get [measure::results $deck end] end] [regexp -all {Initial Transient Solution} $text]]
}
case search_until_held_ends_after_the_fall {
    lassign [held_run fall {0 0 5u 0 5.01u 1.8 8u 1.8 8.01u 0}] end runs
    expr {$end > 9.0e-6 && $end < 9.1e-6 && $runs == 1}
}
case search_until_held_without_cal_runs_to_the_end {
    lassign [held_run none {0 0 20u 0}] end runs
    expr {[near $end 20e-6 1e-12] && $runs == 1}
}
case search_until_held_cal_never_falls {
    lassign [held_run stuck {0 0 5u 0 5.01u 1.8}] end runs
    expr {[near $end 20e-6 1e-12] && $runs == 1}
}
