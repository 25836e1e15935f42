# logic bench: the sequencer's self-checking bench and its reset test, both around the
# real-number model, compiled and run in Icarus; prints failures = N and reset_unknowns = N.
# tclsh tb/logic/run.tcl [FOLDER], from the project's root; FOLDER is $SIGNOFF_DIR under signoff,
# else build/logic. Exits non-zero on a compile error, a crash or a missing figure.

set folder build/logic
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set folder $env(SIGNOFF_DIR) }
if {[llength $argv] > 0} { set folder [lindex $argv 0] }
file mkdir $folder

set sources {rtl/lst_seq.sv model/lst_macro.sv}

# a command's output, kept in FOLDER/NAME.log; its failure stops the bench
proc run {name args} {
    global folder
    set status [catch {exec {*}$args 2>@1} output]
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {$status} {
        puts stderr "$name failed: [lindex $args 0]\n$output"
        exit 1
    }
    return $output
}

# the value printed as "NAME = N" by a bench, or stop
proc figure {output name bench} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $output -> value]} {
        puts stderr "$bench printed no $name"
        exit 1
    }
    return $value
}

foreach bench {seq_tb reset_tb} {
    run $bench.compile iverilog -g2012 -o [file join $folder $bench.vvp] {*}$sources tb/logic/$bench.sv
}

set seq [run seq_tb vvp -n [file join $folder seq_tb.vvp]]
set failures [figure $seq failures seq_tb]
regexp -line {^sequences .*$} $seq summary
if {[info exists summary]} { puts $summary }

set reset [run reset_tb vvp -n [file join $folder reset_tb.vvp]]
set unknowns [figure $reset reset_unknowns reset_tb]

# the reset test must see an unknown when there is one: PD left unknown after the release
set selftest [run reset_selftest vvp -n [file join $folder reset_tb.vvp] +pd_unknown]
if {![regexp -line {^self-test unknowns: ([0-9]+)$} $selftest -> seen] || $seen == 0} {
    puts stderr "reset test blind: no unknown counted with PD unknown after the release"
    exit 1
}
puts "reset test self-check: $seen unknowns counted with PD unknown after the release"

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
