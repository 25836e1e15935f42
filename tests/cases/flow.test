# parsing of the OpenROAD flow's reports and metrics (flow/run.tcl); the .rpt files are the
# per-corner reports of one flow run (flow_violated and flow_garbled each with one line edited),
# the .json and .sdc files excerpts of its metrics and SDC

source flow/run.tcl

# an ORFS work folder in the scratch area, built from the case files; files maps a path under
# it to a case file, or to "" to leave that file out
proc flow_work {{changes {}}} {
    set work $::scratch/flow_work
    file delete -force $work
    set tail sky130hd/lst_seq/base
    set files [dict create \
        logs/$tail/5_2_route.json       tests/cases/flow_route.json \
        logs/$tail/6_report.json        tests/cases/flow_report.json \
        reports/$tail/5_route_drc.rpt   tests/cases/flow_route_clean.rpt \
        reports/$tail/6_finish_slow.rpt tests/cases/flow_slow.rpt \
        reports/$tail/6_finish_fast.rpt tests/cases/flow_fast.rpt \
        results/$tail/6_1_fill.sdc      tests/cases/flow_derate.sdc]
    dict for {path source} $changes {
        foreach key [dict keys $files */$path] { dict set files $key $source }
    }
    dict for {path source} $files {
        if {$source eq ""} { continue }
        file mkdir [file dirname $work/$path]
        file copy $source $work/$path
    }
    return $work
}

case flow_slack_read_back {
    set slack [flow::corner_slack tests/cases/flow_slow.rpt slow]
    same [dict get $slack setup] 0.9862
    same [dict get $slack hold] 0.6193
}

case flow_negative_slack_keeps_sign {
    set slack [flow::corner_slack tests/cases/flow_violated.rpt slow]
    same [dict get $slack setup] -0.2345
    if {[dict get $slack setup] >= 0} { error "sign lost" }
    same [dict get $slack hold] 0.6193
}

case flow_violation_below_report_digits_fails {
    # a setup violation of less than 0.05 ps, printed as -0.0000: failing, not a slack of 0
    set channel [open tests/cases/flow_violated.rpt r]
    set text [string map {"-0.2345   slack" "-0.0000   slack"} [read $channel]]
    close $channel
    set file $::scratch/flow_violated_tiny.rpt
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    fails { flow::corner_slack $file slow } "*slack -0.0000 marked VIOLATED"
}

case flow_report_of_other_corner_fails {
    fails { flow::corner_slack tests/cases/flow_slow.rpt fast } "*corner 'slow', expected fast*"
}

case flow_garbled_slack_fails {
    fails { flow::corner_slack tests/cases/flow_garbled.rpt slow } "*'0.61.93' is not a number*"
}

case flow_report_without_hold_path_fails {
    set channel [open tests/cases/flow_slow.rpt r]
    set text [read $channel]
    close $channel
    set file $::scratch/flow_max_only.rpt
    set channel [open $file w]
    puts $channel [string range $text 0 [string first "Startpoint: pd_sync" $text]-1]
    close $channel
    fails { flow::corner_slack $file slow } "*no min path*"
}

case flow_figures_slow_and_fast_not_swapped {
    set figures [flow::figures [flow_work]]
    same [dict keys $figures] [list route_violations derate_pct setup_slack_slow_ns \
        hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns]
    same [dict get $figures route_violations] 0
    same [dict get $figures derate_pct] 5
    same [dict get $figures setup_slack_slow_ns] 0.9862
    same [dict get $figures hold_slack_slow_ns] 0.6193
    same [dict get $figures setup_slack_fast_ns] 1.6623
    same [dict get $figures hold_slack_fast_ns] 0.1601
}

case flow_reports_swapped_fail {
    set work [flow_work {6_finish_slow.rpt tests/cases/flow_fast.rpt
                         6_finish_fast.rpt tests/cases/flow_slow.rpt}]
    fails { flow::figures $work } "*corner 'fast', expected slow*"
}

case flow_missing_report_fails {
    fails { flow::figures [flow_work {6_finish_fast.rpt ""}] } "missing file */6_finish_fast.rpt"
}

case flow_missing_metrics_fail {
    fails { flow::figures [flow_work {6_report.json ""}] } "missing file */6_report.json"
    fails { flow::figures [flow_work {6_report.json tests/cases/flow_route.json}] } \
        "*has no metric finish__timing__setup__ws"
}

case flow_stock_report_disagreeing_fails {
    # the stock worst setup slack of both corners 0.5 ns, where the corners' reports give 0.9862
    set file $::scratch/flow_report_other.json
    set channel [open tests/cases/flow_report.json r]
    set text [string map {0.986177 0.5} [read $channel]]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    fails { flow::figures [flow_work [list 6_report.json $file]] } \
        "setup slack: corners give 0.9862, the stock report 0.5"
}

case flow_route_violations_counted {
    set cases tests/cases
    same [flow::route_violations $cases/flow_route.json $cases/flow_route_clean.rpt] 0
    same [flow::route_violations $cases/flow_route_two.json $cases/flow_route_two.rpt] 2
    fails { flow::route_violations $cases/flow_route.json $cases/flow_route_two.rpt } \
        "*lists 2 violations, the metric says 0"
    fails { flow::route_violations $cases/flow_route.json $cases/no_such_drc.rpt } \
        "missing file*"
}

case flow_derate_read {
    same [flow::derate_pct tests/cases/flow_derate.sdc] 5
    same [flow::derate_pct tests/cases/flow_derate_types.sdc] 3
    fails { flow::derate_pct tests/cases/flow_derate_late_only.sdc } "*no early derate on cell_delay"
}
