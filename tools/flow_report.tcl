#!/usr/bin/env tclsh
# figures of a finished run of the stock flow

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# one numeric metric of the flow's JSON. ORFS writes 1e+30 or more for a slack without paths.
proc flow_report::metric {text name} {
    set matches [regexp -all -inline "\"$name\"\\s*:\\s*(\[^,\\s\}\]+)" $text]
    if {[llength $matches] != 2} {
        error "the metrics hold [expr {[llength $matches] / 2}] entries of $name, not one"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name is '$value', not a number"
    }
    if {abs($value) >= 1e20} {
        error "$name is $value, so no path was timed"
    }
    return [expr {double($value)}]
}

# violations listed by the detailed router: a header line, then indented lines with a bbox each
proc flow_report::drc_count {text} {
    set count 0
    set boxes 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count > 0 && [regexp {^\s+\S} $line]} {
            if {[regexp {^\s+bbox = \(} $line]} {
                incr boxes
            }
        } else {
            error "unexpected line in the routing DRC report: $line"
        }
    }
    if {$boxes != $count} {
        error "$count violations with $boxes boxes in the routing DRC report"
    }
    return $count
}

proc flow_report::figures {logs reports} {
    set final [read_text [file join $logs 6_report.log]]
    foreach corner {slow fast} {
        if {![regexp -line "^read_liberty -corner $corner \\S" $final]} {
            error "the final report did not load the $corner corner"
        }
    }
    set metrics [read_text [file join $logs 6_report.json]]
    set setup [metric $metrics finish__timing__setup__ws]
    set hold [metric $metrics finish__timing__hold__ws]

    # the router's last count must agree with its report
    set route [read_text [file join $logs 5_2_route.log]]
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $route]
    if {$counts eq ""} {
        error "the routing log gives no count of violations"
    }
    set drc [drc_count [read_text [file join $reports 5_route_drc.rpt]]]
    if {[lindex $counts end] != $drc} {
        error "the router counted [lindex $counts end] violations and its report lists $drc"
    }

    set unrouted_text [read_text [file join $reports 6_unrouted.rpt]]
    if {![regexp -line {^signal nets = (\d+)$} $unrouted_text -> nets] || $nets == 0} {
        error "the unrouted report gives no signal nets"
    }
    if {![regexp -line {^unrouted nets = (\d+)$} $unrouted_text -> unrouted]
        || [regexp -all -line {^unrouted \S+$} $unrouted_text] != $unrouted} {
        error "the unrouted report is incomplete"
    }
    return [dict create setup_slack_ns $setup hold_slack_ns $hold violations [expr {$drc + $unrouted}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/flow_report.tcl LOG_DIR REPORT_DIR"
        exit 2
    }
    if {[catch {flow_report::figures {*}$argv} values]} {
        puts stderr "flow_report: $values"
        exit 1
    }
    puts [format "setup_slack_ns = %.3f" [dict get $values setup_slack_ns]]
    puts [format "hold_slack_ns = %.3f" [dict get $values hold_slack_ns]]
    puts "violations = [dict get $values violations]"
}
