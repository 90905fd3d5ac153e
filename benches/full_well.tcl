source [file join [file dirname [info script]] measure.tcl]

set values [measure::log_values [file join $env(SIGNOFF_DIR) run.log]]

# high-gain knee in the second row: integration starts as rst falls at 10.6 us
set times {}
set levels {}
foreach row [measure::table [file join $env(SIGNOFF_DIR) knee.txt] 2] {
    lassign $row time level
    if {$time >= 11.0e-6 && $time <= 15.5e-6} {
        lappend times $time
        lappend levels $level
    }
}
lassign [measure::require $values knee_current knee_gain_end] current gain_end
if {$gain_end > $env(SIGNOFF_VDD) / 2.0} {
    error "gain turned to 1 during the knee row"
}
set knee [measure::half_slope $times $levels 0.4e-6]
set high_fc [expr {$current * ($knee - 10.6e-6) * 1e15}]
set high_gain [expr {[measure::slope $times $levels [lindex $times 0] [expr {[lindex $times 0] + 0.4e-6}]] / $current * 1e-15}]

# low-gain well: where the ladder of readings passes 0.90 V
set charges [measure::require $values charge_1 charge_2 charge_3 charge_4 charge_5]
set readings [measure::require $values ladder_1 ladder_2 ladder_3 ladder_4 ladder_5]
set low_fc [expr {[measure::crossing $charges $readings 0.90] * 1e15}]
set low_gain [expr {([lindex $readings 1] - [lindex $readings 0]) / ([lindex $charges 1] - [lindex $charges 0]) * 1e-15}]

puts "high_fc = $high_fc"
puts "low_fc = $low_fc"
puts "ratio = [expr {$low_fc / $high_fc}]"
puts "high_uv_per_fc = [expr {$high_gain * 1e6}]"
puts "low_uv_per_fc = [expr {$low_gain * 1e6}]"
puts "gain_ratio = [expr {$high_gain / $low_gain}]"
