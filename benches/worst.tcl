source [file join [file dirname [info script]] measure.tcl]

# worst of a bench's own figures: NAME lowest|largest_magnitude FIGURE...
lassign $argv name rule
set numbers [measure::require [measure::log_values [file join $env(SIGNOFF_DIR) run.log]] {*}[lrange $argv 2 end]]
puts "$name = [measure::worst $rule $numbers]"
