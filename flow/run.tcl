#!/usr/bin/env tclsh
# the power-mode sequencer (rtl/lst_seq.sv) through the stock OpenROAD flow in $FLOW_HOME
# (platform sky130hd, flow/config.mk, flow/constraint.sdc) to a routed block, then its figures,
# each parsed from the flow's own reports and metrics:
#   route_violations       detailed route's violation count (5_2_route.json, 5_route_drc.rpt)
#   derate_pct             the smaller of the late and early derates, in percent, in the SDC
#                          that the final report step read (6_1_fill.sdc)
#   setup/hold_slack_*_ns  worst max and min path slack at each corner, from the per-corner
#                          reports that flow/corners.tcl writes in the final report step (the
#                          stock report gives only the worst over both corners, which must agree)
# Run from the project's root: tclsh flow/run.tcl. Any missing file or unread line fails the run,
# and then no figure is printed. Sourced (tests/run.tcl), it defines the procs only.

package require json

namespace eval flow {}

proc flow::read_file {file} {
    if {![file isfile $file]} { error "missing file $file" }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {text what} {
    if {![string is double -strict $text]} { error "$what: '$text' is not a number" }
    return $text
}

# one metric of an ORFS metrics json (logs/.../*.json)
proc flow::metric {file key} {
    set metrics [json::json2dict [flow::read_file $file]]
    if {![dict exists $metrics $key]} { error "$file has no metric $key" }
    return [flow::number [dict get $metrics $key] "$file $key"]
}

# detailed route: the flow's metric, which must agree with the violations listed in its report
proc flow::route_violations {metrics_file drc_report} {
    set count [flow::metric $metrics_file detailedroute__route__drc_errors]
    if {![string is integer -strict $count] || $count < 0} {
        error "$metrics_file: violation count '$count'"
    }
    set listed [regexp -all -line {^\s*violation type:} [flow::read_file $drc_report]]
    if {$listed != $count} { error "$drc_report lists $listed violations, the metric says $count" }
    return $count
}

# derate in percent, from the set_timing_derate lines of an SDC written by the flow; each of
# early and late must cover cell and net delays (no type flag covers both)
proc flow::derate_pct {sdc} {
    set found {}
    foreach line [split [flow::read_file $sdc] \n] {
        if {![regexp {^\s*set_timing_derate\s+(.*)$} $line -> arguments]} { continue }
        if {[catch {llength $arguments}]} { error "$sdc: unread line '$line'" }
        set value [lindex $arguments end]
        set flags [lrange $arguments 0 end-1]
        flow::number $value "$sdc derate"
        set types {}
        set sides {}
        foreach flag $flags {
            switch -- $flag {
                -early - -late { lappend sides [string range $flag 1 end] }
                -cell_delay - -net_delay { lappend types [string range $flag 1 end] }
                -data - -clock - -rise - -fall {}
                default { error "$sdc: derate flag '$flag' not read" }
            }
        }
        if {[llength $types] == 0} { set types {cell_delay net_delay} }
        if {[llength $sides] != 1} { error "$sdc: derate line '$line' names no single side" }
        foreach type $types { dict lappend found "$sides $type" $value }
    }
    set pct {}
    foreach side {early late} {
        foreach type {cell_delay net_delay} {
            if {![dict exists $found "$side $type"]} { error "$sdc: no $side derate on $type" }
            foreach value [dict get $found "$side $type"] {
                lappend pct [expr {$side eq "late" ? ($value - 1.0) * 100 : (1.0 - $value) * 100}]
            }
        }
    }
    return [format %.4g [tcl::mathfunc::min {*}$pct]]
}

# worst setup (max) and hold (min) slack of one corner's report_checks output; every path in
# it must name that corner, and every slack line must read as a number
proc flow::corner_slack {report corner} {
    set type ""
    set path_corner ""
    set slack {max {} min {}}
    foreach line [split [flow::read_file $report] \n] {
        if {[regexp {^Path Type:\s*(\S*)} $line -> type]} { set path_corner ""; continue }
        if {[regexp {^Corner:\s*(\S*)} $line -> path_corner]} {
            if {$path_corner ne $corner} {
                error "$report: a path of corner '$path_corner', expected $corner"
            }
            continue
        }
        if {[regexp {slack \((MET|VIOLATED)\)\s*$} $line -> verdict]} {
            if {$type ni {max min} || $path_corner ne $corner} {
                error "$report: slack outside a $corner path: '$line'"
            }
            set value [flow::number [lindex [string trim $line] 0] "$report slack"]
            # a violation smaller than the report's digits (-0.0000) fails rather than pass as 0
            if {($verdict eq "MET") != ($value >= 0) || ($verdict eq "VIOLATED" && $value == 0)} {
                error "$report: slack $value marked $verdict"
            }
            dict lappend slack $type $value
            # each path names its own type and corner
            set type ""
            set path_corner ""
        } elseif {[regexp {slack} $line] && ![regexp {^\s*(Group|Endpoint|worst slack|-)} $line]} {
            error "$report: unread slack line '$line'"
        }
    }
    foreach type {max min} {
        if {[llength [dict get $slack $type]] == 0} { error "$report: no $type path" }
    }
    return [dict create setup [tcl::mathfunc::min {*}[dict get $slack max]] \
                        hold  [tcl::mathfunc::min {*}[dict get $slack min]]]
}

# all figures from one ORFS work folder, in the order printed
proc flow::figures {work} {
    set tail sky130hd/lst_seq/base
    set logs $work/logs/$tail
    set reports $work/reports/$tail
    set figures [dict create]
    dict set figures route_violations \
        [flow::route_violations $logs/5_2_route.json $reports/5_route_drc.rpt]
    dict set figures derate_pct [flow::derate_pct $work/results/$tail/6_1_fill.sdc]
    foreach corner {slow fast} {
        set slack [flow::corner_slack $reports/6_finish_$corner.rpt $corner]
        dict set figures setup_slack_${corner}_ns [dict get $slack setup]
        dict set figures hold_slack_${corner}_ns [dict get $slack hold]
    }
    # the stock report's worst slack over both corners must be the smaller of the two (within
    # the reports' 4 digits)
    foreach {type key} {setup timing__setup__ws hold timing__hold__ws} {
        set stock [flow::metric $logs/6_report.json finish__$key]
        set worst [tcl::mathfunc::min [dict get $figures ${type}_slack_slow_ns] \
                       [dict get $figures ${type}_slack_fast_ns]]
        if {abs($stock - $worst) > 0.0006} {
            error "$type slack: corners give $worst, the stock report $stock"
        }
    }
    return $figures
}

proc flow::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold OpenROAD-flow-scripts"
    }
    # a fresh folder each run, so that no report of an earlier run is read
    set work $root/build/flow
    file delete -force $work
    file mkdir $work
    set start [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
                    finish > $work/make.log 2>@1} message]} {
        catch {puts stderr [exec tail -20 $work/make.log]}
        error "the flow failed (build/flow/make.log): [lindex [split $message \n] 0]"
    }
    set figures [flow::figures $work]
    puts "flow: routed in [expr {[clock seconds] - $start}] s, reports in build/flow"
    dict for {name value} $figures { puts "$name = $value" }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
