#!/usr/bin/env tclsh
# the model bench, at the corner that signoff sets: block runs give the model's parameters, the
# model runs in Icarus with them, and a short transistor read of the macro gives the reference
# usage (from the project's root): tclsh tb/model/run.tcl

source tb/measure.tcl

proc require {name} {
    if {![info exists ::env($name)]} { error "$name is not set" }
    return $::env($name)
}

proc subcircuits {file} {
    set channel [open $file r]
    set names {}
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { lappend names [string tolower $name] }
    }
    close $channel
    return $names
}

# a deck of tb/model with the corner's header and netlist; the deck's own includes of cells that
# the netlist holds are dropped, so the drawn column is the extracted one
proc write_deck {name folder header netlist} {
    set held [subcircuits $netlist]
    set source [open tb/model/$name.sp r]
    set lines [split [read $source] \n]
    close $source
    set out [open [file join $folder run.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $netlist"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set path [file normalize $path]
            if {![file readable $path]} { close $out ; error "$name.sp includes $path, which is missing" }
            set defined [subcircuits $path]
            if {[string match */cells/* $path] && [llength $defined] > 0} {
                set all_held 1
                foreach cell $defined { if {$cell ni $held} { set all_held 0 } }
                if {$all_held} continue
            }
            set line ".include $path"
        }
        puts $out $line
    }
    close $out
}

# a run in its own folder, started in the background; finish waits for it and loads its data
proc start {name} {
    set folder [file join [require SIGNOFF_DIR] $name]
    file mkdir $folder
    write_deck $name $folder [require SIGNOFF_HEADER] [require SIGNOFF_NETLIST]
    set here [pwd]
    cd $folder
    set channel [open [list | ngspice -b run.sp > run.log 2>@1] w]
    cd $here
    return [list $channel $folder]
}

proc finish {run data} {
    lassign $run channel folder
    if {[catch {close $channel} message]} { error "ngspice [file tail $folder]: $message (see $folder/run.log)" }
    set file [file join $folder $data]
    if {![file exists $file]} { error "ngspice [file tail $folder] wrote no $data (see $folder/run.log)" }
    return [wave::load $file]
}

proc simulate {name data} { finish [start $name] $data }

proc ns {seconds} { format %.4f [expr {$seconds * 1e9}] }

# the wake bench's accesses, up to the last read that the short run holds (cycle 15)
lassign [measure::expected tb/stim/wake.exp] timing accesses
set held {}
foreach access $accesses { if {[lindex $access 1] <= 15} { lappend held $access } }
set expectation [list $timing $held]

# the transistor read, the longest run, goes on beside the block runs and the model; a failure
# anywhere stops it, so no run outlives the bench
proc main {read expectation} {
    # bias settling, from power-down
    set t_bias [measure::bias_settling [simulate bias bias.dat]]
    puts "t_bias_ns = [ns $t_bias]"

    # read path, one column
    set parameters [measure::read_parameters [simulate slice slice.dat]]
    set missing {}
    foreach name {t_wl t_sense t_strobe t_q_rise t_q_fall} {
        set value [dict get $parameters $name]
        if {$value eq ""} { lappend missing $name } else { puts "${name}_ns = [ns $value]" }
    }
    if {[llength $missing] > 0} {
        error "no edge for [join $missing {, }] in the read path run"
    }

    # the model in Icarus with those parameters
    set folder [file join [require SIGNOFF_DIR] model]
    file mkdir $folder
    set overrides {}
    foreach {parameter name} {T_WL_NS t_wl T_SENSE_NS t_sense T_STROBE_NS t_strobe T_Q_RISE_NS t_q_rise
                              T_Q_FALL_NS t_q_fall} {
        lappend overrides -Pread_tb.$parameter=[ns [dict get $parameters $name]]
    }
    lappend overrides -Pread_tb.T_BIAS_NS=[ns $t_bias] -Pread_tb.VDD=[require SIGNOFF_VDD]
    if {[catch {exec iverilog -g2012 -s read_tb -o [file join $folder read.vvp] {*}$overrides \
                    model/lst_macro.sv rtl/lst_seq.sv tb/model/read_tb.sv 2>@1} message]} {
        error "iverilog: $message"
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n read.vvp +stimulus=[file join $here tb/stim/wake.exp] > run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp: $message"
    }
    if {[catch {measure::polarity_access [wave::load [file join $folder model.dat]] $expectation} model]} {
        error "model: $model"
    }

    # the transistors: wake-up, then six reads
    if {[catch {measure::polarity_access [finish $read read.dat] $expectation} transistors]} {
        error "transistors: $transistors"
    }

    puts "model_access_rise_ns = [ns [dict get $model rise]]"
    puts "model_access_fall_ns = [ns [dict get $model fall]]"
    puts "access_rise_ns = [ns [dict get $transistors rise]]"
    puts "access_fall_ns = [ns [dict get $transistors fall]]"
    puts "access_ns = [ns [expr {max([dict get $transistors rise], [dict get $transistors fall])}]]"
    puts "access_error_pct = [format %.3f [measure::access_error $model $transistors]]"
}

set read [start read]
if {[catch {main $read $expectation} message]} {
    catch {exec kill {*}[pid [lindex $read 0]]}
    puts stderr "model bench: $message"
    exit 1
}
