#!/usr/bin/env tclsh
# the calibration logic's search run on the transistor comparator in the column through d_cosim,
# then the threshold at the code it left, one mismatch sample a run

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "cal_replay: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches trim_deck.tcl]

proc fail {message} {
    puts stderr "cal_replay: $message"
    foreach name {code error_after_mv clocks} {
        puts "$name = failed"
    }
    exit 1
}

proc run_deck {path log} {
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $path] $path > $log 2>@1} message]
    set text [read [set channel [open $log]]]
    close $channel
    if {$status} {
        fail "ngspice failed on $path: $message"
    }
    if {[regexp -line {(?i)^.*(error|no such vector|timestep too small|aborted).*$} $text line]} {
        fail $line
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result (\w+) (\S+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# the logic, compiled for Icarus
set logic [file join $dir cal_logic]
if {[catch {exec iverilog -g2012 -o $logic [file join $root benches cal_replay_top.sv] [file join $root rtl cal_logic.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}

# search: reset until 0.2 us, bias_ok at 0.3 us. The logic is named from the deck's own folder,
# since ngspice lowers the case of the path in the model line., the logic strobing the comparator with cal high. The
# bridges switch at half the supply, since a band between in_low and in_high gives the logic an
# unknown state on each edge, which it takes for a second edge.
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set search [open [file join $dir search.sp] w]
puts $search "* calibration search by the logic on the comparator in the column

.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice stage.sp]
.include [file join $root benches decision.neighbours.sp]

xdut vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core
xneighbours vddpix vdda vss col cin vthr az hh gain ib_cmp ib_trim vrst rst ovf sel pd ofd comparator_neighbours

vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}
vss vss 0 0

vaz az_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0)
raz az_drive az 1k
vhh hh_drive 0 {vdd}
rhh hh_drive hh 1k
vcol col_drive 0 $col_vthr
rcol col_drive col 22k

vclock clock_drive 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
vreset reset_drive 0 pwl(0 0 200n 0 202n {vdd})
vbias bias_drive 0 pwl(0 0 300n 0 302n {vdd})
vtiming timing_drive 0 0
asense \[clock_drive reset_drive bias_drive gain timing_drive\] \[clock reset_n bias_ok gain_digital timing\] sense
.model sense adc_bridge in_low=$half in_high=$half
alogic \[clock reset_n bias_ok gain_digital timing\] \[cmp_digital cal_digital bit4 bit3 bit2 bit1 bit0 spare_digital limit\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $logic]\"\]
adrive \[cmp_digital cal_digital bit4 bit3 bit2 bit1 bit0 spare_digital limit\] \[cmp_drive cal_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive spare_drive limit_drive\] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rcmp cmp_drive cmp 1k
rcal cal_drive cal 1k
rspare spare_drive spare 1k
rlimit limit_drive 0 100k"
for {set bit 0} {$bit < 5} {incr bit} {
    puts $search "rtrim$bit trim${bit}_drive trim$bit 1k"
}
puts $search "
.option reltol=1e-5

.control
set num_threads=1
save v(cal) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(spare) v(vdda)
tran 0.5n 4800n 0 10n
let last = length(time) - 1
let supply = v(vdda)\[last\]
let code = (v(trim4)\[last\] gt supply / 2) * 16 + (v(trim3)\[last\] gt supply / 2) * 8 + (v(trim2)\[last\] gt supply / 2) * 4 + (v(trim1)\[last\] gt supply / 2) * 2 + (v(trim0)\[last\] gt supply / 2)
let held = (v(cal)\[last\] lt supply / 2) * (v(spare)\[last\] lt supply / 2)
meas tran cal_rise when v(cal)=$half rise=1
meas tran cal_fall when v(cal)=$half fall=1
echo result code \$&code
echo result held \$&held
echo result cal_rise \$&cal_rise
echo result cal_fall \$&cal_fall
.endc
.end"
close $search
set result [run_deck [file join $dir search.sp] [file join $dir search.log]]
foreach key {code held cal_rise cal_fall} {
    if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
        fail "no $key in [file join $dir search.log]"
    }
}
if {[dict get $result held] < 0.5} {
    fail "the search had not ended with cal and spare low by 4.8 us"
}
set code [expr {round([dict get $result code])}]
# clocks from bias_ok at the logic's first edge after 0.3 us to the edge on which cal fell
set clocks [expr {round(([dict get $result cal_fall] - 0.35e-6) / 100e-9)}]

# threshold at that code, with the trim bench's bisection
set deck [open [file join $dir threshold.sp] w]
puts $deck [threshold_deck_head "* comparator threshold at the code the logic left"]
puts $deck [set_code $code]
puts $deck [threshold trimmed 0.05 12]
puts $deck "echo result trimmed \$&trimmed
echo result slope \$&slope
echo result undecided \$&undecided
echo result outside \$&outside
.endc
.end"
close $deck
set result [run_deck [file join $dir threshold.sp] [file join $dir threshold.log]]
foreach key {trimmed slope undecided outside} {
    if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
        fail "no $key in [file join $dir threshold.log]"
    }
}
if {[dict get $result undecided] > 0 || [dict get $result outside] > 0} {
    fail "[dict get $result undecided] undecided trials, [dict get $result outside] thresholds outside the span"
}
if {[dict get $result slope] > -0.8 || [dict get $result slope] < -1.2} {
    fail "the stage moves cin by [dict get $result slope] V per V of column, not by about -1"
}

puts [format "code = %d" $code]
puts [format "error_after_mv = %.4f" [expr {([dict get $result trimmed] - $vthr) * 1e3}]]
puts [format "clocks = %d" $clocks]
