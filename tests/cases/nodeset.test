# nodeset generator: an operating point printed by ngspice turned into guesses scaled by vdd

proc nodeset_run {solution {supply vio}} {
    set log $::scratch/op.log
    set channel [open $log w]
    puts $channel "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution"
    puts $channel "--------------------------\n\nNode                                   Voltage"
    puts $channel "----                                   -------"
    foreach {node value} $solution { puts $channel [format "%-38s %s" $node $value] }
    puts $channel "\n"
    close $channel
    set deck $::scratch/deck.sp
    set channel [open $deck w]
    puts $channel "title\nvio vio 0 {vdd}\nVin in 0 pwl(0 0 1n {vdd})\nr1 in a 1k"
    close $channel
    set out $::scratch/nodeset.sp
    exec tclsh tools/gen_nodeset.tcl $log $out $supply $deck
    set channel [open $out r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $lines
}

case nodeset_scaled_by_supply {
    set lines [nodeset_run {vio 1.62 in 0.81 a 0.405 b 1.62 c 3e-9 vio#branch -1e-3 x1.q 1.1}]
    same [llength $lines] 4
    same [lindex $lines 0] ".nodeset v(a)={0.2500*vdd}"
    same [lindex $lines 1] ".nodeset v(b)={vdd}"
    same [lindex $lines 2] ".nodeset v(c)=0"
    same [lindex $lines 3] ".nodeset v(x1.q)={0.6790*vdd}"
}

case nodeset_other_supply {
    set lines [nodeset_run {vio 1.8 a 0.9 top 1.98} top]
    same [lindex $lines 0] ".nodeset v(a)={0.4545*vdd}"
}

case nodeset_garbled_line {
    fails { nodeset_run {vio 1.8 a 0.9v} } *unreadable*
}

case nodeset_no_supply {
    fails { nodeset_run {a 0.9 b 1.8} } "*no node vio*"
}

case nodeset_no_solution {
    set log $::scratch/empty.log
    set channel [open $log w] ; puts $channel "no analysis" ; close $channel
    fails { exec tclsh tools/gen_nodeset.tcl $log $::scratch/out.sp vio tb/strobe.sp } "*no initial transient solution*"
}
