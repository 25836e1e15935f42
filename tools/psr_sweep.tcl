#!/usr/bin/env tclsh
# psr_sweep.tcl FOLDER...: the table of the long supply-ripple sweep (make psr-sweep) from its
# signoff run folders, one markdown row per run of the psr bench, judged against the
# specification's limits (VB 10 mV peak-to-peak, access 15 % slower, no bit error; the
# specification binds them at 100 MHz and 100 mV alone). The figures are those that the bench's
# measurement printed (post.log); where it printed no slowdown, the reads are measured again here
# to say which run lost an edge.
# usage (from the project's root): tclsh tools/psr_sweep.tcl build/psr-sweep/*

source tb/measure.tcl

set vb_limit_mv 10.0
set slowdown_limit_pct 15.0

# a point whose run left no log is recorded as failed, not stopped on
proc figures {log} {
    if {![file readable $log]} { return {} }
    return [measure::printed $log]
}

proc number {text} {
    if {[string is double -strict $text]} { return $text }
    if {[regexp {^([0-9.eE+-]+)([munp]?)$} $text -> mantissa prefix]} {
        return [expr {$mantissa * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $prefix]}]
    }
    error "not a number: $text"
}

# the parameters that the run's deck ended with: signoff appends the corner's and --at's .param lines
proc parameters {deck} {
    set values {}
    set channel [open $deck r]
    foreach line [split [read $channel] \n] {
        if {![string match -nocase .param* $line]} continue
        foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([^\s{}]+)} $line] {
            dict set values [string tolower $name] $value
        }
    }
    close $channel
    return $values
}

# the reason that the bench's measurement stopped with, from its log
proc stopped {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^measure psr: (.*)$} $text -> reason]} { return $reason }
    return "see $log"
}

proc lost_edges {folder} {
    set expectation [measure::expected tb/stim/psr.exp]
    set lost {}
    foreach run {ripple quiet} {
        set file [file join $folder psr_$run.dat]
        if {![file readable $file]} { lappend lost "no psr_$run.dat" ; continue }
        set missing [dict get [measure::reads [wave::load $file] $expectation] edges_missing]
        if {$missing > 0} { lappend lost "$missing Q edges missing under $run" }
    }
    return [join $lost {, }]
}

set rows {}
foreach top $argv {
    foreach folder [lsort [glob -nocomplain -type d [file join $top spec psr *]]] {
        set deck [file join $folder run.sp]
        if {![file readable $deck]} { error "no deck in $folder" }
        set p [parameters $deck]
        set corner [lindex [regexp -inline {^[a-z]+_[0-9v]+_m?[0-9]+} [file tail $folder]] 0]
        set amp_mv [expr {[number [dict get $p ripple_amp]] * 1e3}]
        set mhz [expr {1e-6 / [number [dict get $p ripple_period]]}]
        set f [figures [file join $folder post.log]]
        set misses {}
        if {![dict exists $f bit_errors]} {
            lappend rows [list $corner $mhz $amp_mv "run failed: no figures in post.log (see $folder/run.log)" "" "" "" "" ""]
            continue
        }
        set errors [dict get $f bit_errors]
        if {$errors > 0} { lappend misses "$errors bit errors" }
        if {[dict exists $f vb_pp_mv]} {
            set vb [format %.2f [dict get $f vb_pp_mv]]
            if {$vb > $vb_limit_mv} { lappend misses "VB over 10 mV" }
        } else {
            set vb "none: [stopped [file join $folder post.log]]"
            lappend misses "no VB figure"
        }
        if {[dict exists $f access_slowdown_pct]} {
            set slowdown [format %.2f [dict get $f access_slowdown_pct]]
            set t_ripple [format %.3f [dict get $f t_ripple_ns]]
            set t_quiet [format %.3f [dict get $f t_quiet_ns]]
            if {$slowdown > $slowdown_limit_pct} { lappend misses "access over 15 % slower" }
        } else {
            set slowdown "none printed: [lost_edges $folder]"
            set t_ripple ""
            set t_quiet ""
            lappend misses "no access figure"
        }
        set verdict [expr {[llength $misses] ? "misses: [join $misses {; }]" : "within"}]
        lappend rows [list $corner $mhz $amp_mv $errors $vb $slowdown $t_ripple $t_quiet $verdict]
    }
}
if {[llength $rows] == 0} { error "no run of the psr bench under $argv" }

puts "| corner | ripple (MHz) | amplitude (mV) | bit errors | VB pk-pk (mV) | access slowdown (%) | access under ripple (ns) | access quiet (ns) | against the limits |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach row [lsort -index 0 -decreasing [lsort -index 2 -real [lsort -index 1 -real $rows]]] {
    lassign $row corner mhz amp_mv
    puts "| $corner | [format %g $mhz] | [format %g $amp_mv] | [join [lrange $row 3 end] { | }] |"
}
