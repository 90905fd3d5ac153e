#!/usr/bin/env tclsh
# the calibration logic through the stock OpenROAD flow on sky130hd, then the figures of its reports

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "cal_flow: $name is not set"
        exit 2
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flow_report.tcl]

# every output under the run's folder, or build/flow outside signoff
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build flow]
}
file delete -force $work
set design [file join $work design]
file mkdir $design
foreach source {rtl/cal_logic.sv flow/config.mk flow/cal_logic.sdc} {
    file copy [file join $root $source] $design
}

# two threads, because the flow shares the machine with the other benches
set started [clock seconds]
set log [file join $work flow.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $design config.mk] WORK_HOME=$work NUM_CORES=2 >& $log}]} {
    puts stderr "cal_flow: the flow failed, see $log"
    exit 1
}
set seconds [expr {[clock seconds] - $started}]

set stage [file join sky130hd cal_logic base]
set logs [file join $work logs $stage]
set reports [file join $work reports $stage]
set env(UNROUTED_ODB) [file join $work results $stage 6_final.odb]
set env(UNROUTED_REPORT) [file join $reports 6_unrouted.rpt]
if {[catch {exec openroad -exit -no_init [file join $root tools unrouted_nets.tcl] >& [file join $work unrouted.log]}]} {
    puts stderr "cal_flow: the count of unrouted nets failed, see [file join $work unrouted.log]"
    exit 1
}

if {[catch {flow_report::figures $logs $reports} values]} {
    puts stderr "cal_flow: $values"
    exit 1
}
set metrics [flow_report::read_text [file join $logs 6_report.json]]
set cells [expr {int([flow_report::metric $metrics finish__design__instance__count__stdcell]
                     - [flow_report::metric $metrics finish__design__instance__count__class:tap_cell])}]

puts [format "setup_slack_ns = %.3f" [dict get $values setup_slack_ns]]
puts [format "hold_slack_ns = %.3f" [dict get $values hold_slack_ns]]
puts "violations = [dict get $values violations]"
puts "cells = $cells"
puts "flow_seconds = $seconds"
