source [file join [file dirname [info script]] measure.tcl]

# phase margin of the loop gains loop_N.txt, each checked against its printed DC error
lassign $argv count limit_mv
set values [measure::log_values [file join $env(SIGNOFF_DIR) run.log]]
set margins {}
for {set index 0} {$index < $count} {incr index} {
    set error_mv [lindex [measure::require $values [lindex [dict keys $values *error_mv_$index] 0]] 0]
    if {abs($error_mv) > $limit_mv} {
        error "configuration $index sits $error_mv mV from its level"
    }
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach row [measure::table [file join $env(SIGNOFF_DIR) loop_$index] 3] {
        lassign $row frequency real imaginary
        lappend frequencies $frequency
        lappend reals $real
        lappend imaginaries $imaginary
    }
    lassign [measure::phase_margin $frequencies $reals $imaginaries] margin crossing
    lappend margins $margin
    puts "phase_margin_${index}_deg = $margin"
    puts "unity_${index}_mhz = [expr {$crossing / 1e6}]"
}
puts "phase_margin_deg = [tcl::mathfunc::min {*}$margins]"
