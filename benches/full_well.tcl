source [file join [file dirname [info script]] measure.tcl]

namespace eval full_well {}

# both wells from a run of full_well.sp in folder
proc full_well::wells {folder threshold} {
    set values [measure::log_values [file join $folder run.log]]

    # high-gain knee in the second row: integration starts as rst falls at 10.6 us
    set times {}
    set levels {}
    foreach row [measure::table [file join $folder knee.txt] 2] {
        lassign $row time level
        if {$time >= 11.0e-6 && $time <= 15.5e-6} {
            lappend times $time
            lappend levels $level
        }
    }
    lassign [measure::require $values knee_current knee_gain_end] current gain_end
    if {$gain_end > $threshold} {
        error "gain turned to 1 during the knee row"
    }
    set knee [measure::half_slope $times $levels 0.4e-6]
    set high_fc [expr {$current * ($knee - 10.6e-6) * 1e15}]
    set high_gain [expr {[measure::slope $times $levels [lindex $times 0] [expr {[lindex $times 0] + 0.4e-6}]] / $current * 1e-15}]

    # low-gain well: where the ladder passes 0.90 V, between rows that all selected low gain
    set charges {}
    set readings {}
    for {set row 1} {[dict exists $values charge_$row]} {incr row} {
        lassign [measure::require $values charge_$row ladder_$row ladder_gain_$row] charge reading flag
        lappend charges $charge
        lappend readings $reading
        lappend flags $flag
    }
    if {[llength $charges] < 3} {
        error "the ladder has [llength $charges] rows, fewer than 3"
    }
    set crossing [measure::crossing $charges $readings 0.90]
    set above 0
    while {[lindex $readings $above] < 0.90} {
        incr above
    }
    if {$above < 2} {
        error "fewer than two ladder rows below 0.90 V"
    }
    foreach index [list [expr {$above - 2}] [expr {$above - 1}] $above] {
        if {[lindex $flags $index] < $threshold} {
            error "ladder row [expr {$index + 1}] selected high gain"
        }
    }
    set low_fc [expr {$crossing * 1e15}]
    set low_gain [expr {([lindex $readings $above-1] - [lindex $readings $above-2]) / ([lindex $charges $above-1] - [lindex $charges $above-2]) * 1e-15}]

    return [dict create high_fc $high_fc low_fc $low_fc ratio [expr {$low_fc / $high_fc}] \
        high_uv_per_fc [expr {$high_gain * 1e6}] low_uv_per_fc [expr {$low_gain * 1e6}] gain_ratio [expr {$high_gain / $low_gain}]]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    dict for {name value} [full_well::wells $env(SIGNOFF_DIR) [expr {$env(SIGNOFF_VDD) / 2.0}]] {
        puts "$name = $value"
    }
}
