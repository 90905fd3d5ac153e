# tools/flow_report.tcl and tests/logic/icarus.tcl on reports and logs of known content
source [file join $root tools flow_report.tcl]
source [file join $root tests logic icarus.tcl]

# a copy of the finished run in tests/logic/cases/flow, with some files replaced or removed
proc flow_case {name {replace {}} {remove {}}} {
    global root
    set folder [file join $root build tests logic $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $root tests logic cases flow] $folder
    dict for {path text} $replace {
        set handle [open [file join $folder $path] w]
        puts -nonewline $handle $text
        close $handle
    }
    foreach path $remove {
        file delete [file join $folder $path]
    }
    return [flow_report::figures [file join $folder logs] [file join $folder reports]]
}

proc case_text {args} {
    global root
    set handle [open [file join $root tests logic cases {*}$args]]
    set text [read $handle]
    close $handle
    return $text
}

# the metrics with one entry changed
proc metrics_with {name value} {
    return [regsub "(\"$name\": )\[^,\n\]+" [case_text flow logs 6_report.json] "\\1$value"]
}

case flow_report_met {
    set values [flow_case met]
    expr {[near [dict get $values setup_slack_ns] 9.31468 1e-9] && [near [dict get $values hold_slack_ns] 0.24254 1e-9]
          && [dict get $values violations] == 0}
}
case flow_report_counts_violations_and_unrouted_nets {
    set route "[case_text flow logs 5_2_route.log]\[INFO DRT-0199\]   Number of violations = 3.\n"
    set unrouted "unrouted net12\nsignal nets = 161\nunrouted nets = 1\n"
    set values [flow_case violations [dict create logs/5_2_route.log $route reports/5_route_drc.rpt [case_text drc_three.rpt] \
                                      reports/6_unrouted.rpt $unrouted logs/6_report.json [metrics_with finish__timing__hold__ws -0.0412]]]
    expr {[dict get $values violations] == 4 && [near [dict get $values hold_slack_ns] -0.0412 1e-9]}
}
case flow_report_garbled_slack_fails {
    raises {flow_case garbled_slack [dict create logs/6_report.json [metrics_with finish__timing__setup__ws \"-nan\"]]}
}
case flow_report_untimed_slack_fails {
    raises {flow_case untimed [dict create logs/6_report.json [metrics_with finish__timing__hold__ws 1e+30]]}
}
case flow_report_garbled_drc_fails {
    raises {flow_case garbled_drc [dict create reports/5_route_drc.rpt "[case_text drc_three.rpt]total 3\n"]}
}
case flow_report_drc_against_log_fails {
    raises {flow_case disagree [dict create reports/5_route_drc.rpt [case_text drc_three.rpt]]}
}
case flow_report_missing_drc_fails {
    raises {flow_case missing_drc {} reports/5_route_drc.rpt}
}
case flow_report_missing_metrics_fails {
    raises {flow_case missing_metrics {} logs/6_report.json}
}
case flow_report_missing_unrouted_fails {
    raises {flow_case missing_unrouted {} reports/6_unrouted.rpt}
}
case flow_report_one_corner_fails {
    raises {flow_case one_corner [dict create logs/6_report.log [regsub -line {^read_liberty -corner fast .*$} [case_text flow logs 6_report.log] {}]]}
}

case icarus_figures_known {
    set values [icarus::figures "case a\nfailures = 0\nclocks = 35\n" {failures clocks}]
    expr {[dict get $values failures] == 0 && [dict get $values clocks] == 35}
}
case icarus_figures_garbled_fails {
    raises {icarus::figures "failures = 0\nclocks = failed\n" {failures clocks}}
}
case icarus_figures_missing_fails {
    raises {icarus::figures "failures = 0\n" {failures clocks}}
}
case icarus_figures_twice_fails {
    raises {icarus::figures "failures = 0\nfailures = 2\n" {failures}}
}
case icarus_missing_bench_fails {
    raises {icarus::run $root [file join $root build tests logic no_bench] no_such_tb {failures}}
}
