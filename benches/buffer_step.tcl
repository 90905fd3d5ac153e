source [file join [file dirname [info script]] measure.tcl]

set times {}
set levels {}
foreach row [measure::table [file join $env(SIGNOFF_DIR) step.txt] 2] {
    lassign $row time level
    lappend times $time
    lappend levels $level
}

# input steps from 0.40 to 0.90 V at 1 us and back at 4 us
set high [measure::window_mean $times $levels 3.9e-6 3.99e-6]
set low [measure::window_mean $times $levels 6.9e-6 6.99e-6]
if {abs($high - 0.9) > 0.01 || abs($low - 0.4) > 0.01} {
    error "the follower settles at $high V and $low V, not at 0.9 V and 0.4 V"
}
lassign [measure::segment $times $levels 1e-6 3.99e-6] rise_times rise_levels
lassign [measure::segment $times $levels 4e-6 6.99e-6] fall_times fall_levels
set rise [measure::settle_time $rise_times $rise_levels 1e-6 $high 0.5e-3]
set fall [measure::settle_time $fall_times $fall_levels 4e-6 $low 0.5e-3]
puts "settle_ns = [expr {max($rise, $fall) * 1e9}]"
puts "settle_rise_ns = [expr {$rise * 1e9}]"
puts "settle_fall_ns = [expr {$fall * 1e9}]"

# slew between 0.5 and 0.8 V
set rise_slew [expr {0.3 / ([measure::crossing $rise_times $rise_levels 0.8] - [measure::crossing $rise_times $rise_levels 0.5])}]
set falling {}
foreach level $fall_levels {
    lappend falling [expr {-$level}]
}
set fall_slew [expr {0.3 / ([measure::crossing $fall_times $falling -0.5] - [measure::crossing $fall_times $falling -0.8])}]
puts "slew_v_per_us = [expr {min($rise_slew, $fall_slew) * 1e-6}]"
