# signal nets of a routed database without a wire
# openroad passes no arguments to a script, so the paths come in the environment
foreach name {UNROUTED_ODB UNROUTED_REPORT} {
    if {![info exists env($name)]} {
        puts stderr "unrouted_nets: $name is not set"
        exit 2
    }
}
set odb $env(UNROUTED_ODB)
set report $env(UNROUTED_REPORT)
read_db $odb
set block [ord::get_db_block]
if {$block eq "NULL"} {
    puts stderr "unrouted_nets: $odb holds no design"
    exit 1
}

set unrouted 0
set nets 0
set handle [open $report w]
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} {
        continue
    }
    incr nets
    if {[$net getWire] eq "NULL"} {
        puts $handle "unrouted [$net getName]"
        incr unrouted
    }
}
puts $handle "signal nets = $nets"
puts $handle "unrouted nets = $unrouted"
close $handle
