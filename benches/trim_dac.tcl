source [file join [file dirname [info script]] measure.tcl]

set levels {}
foreach row [measure::table [file join $env(SIGNOFF_DIR) levels.txt] 1] {
    lappend levels [lindex $row 0]
}
if {[llength $levels] != 32} {
    error "[llength $levels] trim levels instead of 32"
}
puts "dnl_lsb = [measure::dnl $levels]"
