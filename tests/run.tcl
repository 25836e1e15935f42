#!/usr/bin/env tclsh
# known-answer cases of the benches' measurement code (tb/measure.tcl) and of the OpenROAD flow's
# report parsing (flow/run.tcl, sourced by tests/cases/flow.test); cases listed in
# tests/cases/misses may fail without failing the run, any other failure or a crash fails it

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tb/measure.tcl

set passed 0
set failed {}
set cases {}

proc case {name body} { lappend ::cases [list $name $body] }

proc near {value expected tolerance} {
    if {$value eq "" || abs($value - $expected) > $tolerance} {
        error "got '$value', expected $expected within $tolerance"
    }
}

proc same {value expected} {
    if {$value != $expected} { error "got '$value', expected $expected" }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} { error "no error, expected one matching '$pattern'" }
    if {![string match $pattern $message]} { error "error '$message' does not match '$pattern'" }
}

# a waveform on a grid of step seconds from 0 to end; each signal is a list of {time value}
# corners, linear between them and flat beyond the last
proc synthetic {end step signals} {
    set times {}
    for {set i 0} {$i * $step <= $end + 1e-15} {incr i} { lappend times [expr {$i * $step}] }
    set wave [dict create time $times]
    dict for {name corners} $signals {
        set values {}
        foreach t $times { lappend values [corner_value $corners $t] }
        dict set wave $name $values
    }
    return $wave
}

proc corner_value {corners t} {
    set previous_t ""
    foreach point $corners {
        lassign $point ct cv
        if {$t <= $ct} {
            if {$previous_t eq "" || $ct == $previous_t} { return $cv }
            return [expr {$previous_v + ($cv - $previous_v) * ($t - $previous_t) / ($ct - $previous_t)}]
        }
        set previous_t $ct
        set previous_v $cv
    }
    return $previous_v
}

# a logic signal that starts at level start and flips at each time given, 50 ps edges
proc logic {start flips {high 1.8}} {
    set level $start
    set corners [list [list 0 [expr {$level * $high}]]]
    foreach t [lsort -real $flips] {
        lappend corners [list $t [expr {$level * $high}]]
        set level [expr {1 - $level}]
        lappend corners [list [expr {$t + 50e-12}] [expr {$level * $high}]]
    }
    return $corners
}

proc write_expectation {file period first_rise accesses} {
    set channel [open $file w]
    puts $channel "period $period"
    puts $channel "first_rise $first_rise"
    foreach access $accesses { puts $channel $access }
    close $channel
}

set scratch [file join $root build tests]
file mkdir $scratch

foreach file [lsort [glob -directory tests/cases *.test]] { source $file }

set misses {}
if {[file readable tests/cases/misses]} {
    set channel [open tests/cases/misses r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} { lappend misses [lindex $line 0] }
    }
    close $channel
}

foreach item $cases {
    lassign $item name body
    if {[catch {eval $body} message]} {
        lappend failed $name
        puts "FAIL $name: $message"
    } else {
        incr passed
    }
}
puts "$passed passed, [llength $failed] failed"
set unlisted {}
foreach name $failed {
    if {$name in $misses} { puts "listed miss: $name" } else { lappend unlisted $name }
}
if {[llength $unlisted] > 0} {
    puts "failed and not listed in tests/cases/misses: [join $unlisted]"
    exit 1
}
