# the psr bench's window: whole ripple periods holding reads, from release + 200 ns on

# a supply from vdd to vdd + 0.1 V with 200 ps edges from 0.3 ns, as tb/psr.sp drives it
proc ripple_supply {period end {vdd 1.62} {skip ""}} {
    set corners [list [list 0 $vdd]]
    for {set start 0.3e-9} {$start < $end} {set start [expr {$start + $period}]} {
        if {$skip ne "" && abs($start - $skip) < 1e-12} continue
        lappend corners [list $start $vdd] [list [expr {$start + 0.2e-9}] [expr {$vdd + 0.1}]]
        lappend corners [list [expr {$start + $period / 2}] [expr {$vdd + 0.1}]] [list [expr {$start + $period / 2 + 0.2e-9}] $vdd]
    }
    return $corners
}

# CLK rises of the eight reads, cycles 12 to 19 of 21.25 ns from 10 ns
proc psr_rises {} {
    set rises {}
    for {set cycle 12} {$cycle < 20} {incr cycle} { lappend rises [expr {10e-9 + $cycle * 21.25e-9}] }
    return $rises
}

proc window_of {period {skip ""}} {
    set wave [synthetic 435e-9 50e-12 [dict create v(vdd) [ripple_supply $period 435e-9 1.62 $skip]]]
    set times [dict get $wave time]
    return [measure::ripple_window $times [dict get $wave v(vdd)] 251.1e-9 [lindex $times end] [psr_rises] 0.02]
}

case window_of_the_specification_ripple {
    # rises through the middle at 0.4 ns + k 10 ns: 260.4 to 430.4 ns, 17 periods, 8 reads
    lassign [window_of 10e-9] from to periods reads
    near $from 260.4e-9 1e-12
    near $to 430.4e-9 1e-12
    same $periods 17
    same $reads 8
}

case window_of_a_100_ns_ripple {
    # one whole period, 300.4 to 400.4 ns, holding the reads from 307.5 to 392.5 ns
    lassign [window_of 100e-9] from to periods reads
    near $from 300.4e-9 1e-12
    near $to 400.4e-9 1e-12
    same $periods 1
    same $reads 5
}

case window_of_a_1_us_ripple_fails {
    # the supply sits high from 0.5 to 500.3 ns: no period after release + 200 ns
    fails { window_of 1e-6 } "the supply swings *no ripple period there"
}

case window_of_a_broken_ripple_fails {
    # one pulse missing at 340.3 ns
    fails { window_of 10e-9 340.3e-9 } "supply rises at 330.40 and 350.40 ns, not one period*"
}

case window_without_reads_fails {
    set wave [synthetic 435e-9 50e-12 [dict create v(vdd) [ripple_supply 10e-9 435e-9]]]
    set times [dict get $wave time]
    fails { measure::ripple_window $times [dict get $wave v(vdd)] 251.1e-9 [lindex $times end] {100e-9 440e-9} 0.02 } "no read rise*"
}

# the whole bench on waveforms of known answers: Q takes each read's word 5 ns after the CLK
# rise under ripple and 4 ns after it on the quiet supply; VB starts at release (51 ns), is
# kicked by 20 mV at 240 ns, before the window, follows the supply by 2 mV each way under ripple,
# and is kicked by 1 mV 6 to 8 ns after each read's rise in both runs
proc psr_dat {file rippled} {
    lassign [measure::expected tb/stim/psr.exp] timing accesses
    set delay [expr {$rippled ? 5e-9 : 4e-9}]
    set words {}
    set rises {}
    foreach access $accesses {
        lassign $access op cycle address word
        if {$op eq "R"} { lappend words $word ; lappend rises [expr {10e-9 + $cycle * 21.25e-9}] }
    }
    set supply [expr {$rippled ? [ripple_supply 10e-9 435e-9 1.8] : {{0 1.85}}}]
    set signals [dict create v(vio) {{0 1.8}} v(pd) [logic 1 {51e-9}] v(vdd) $supply]
    for {set bit 0} {$bit < 16} {incr bit} {
        set flips {}
        set level [expr {([lindex $words 0] >> $bit) & 1}]
        foreach word [lrange $words 1 end] rise [lrange $rises 1 end] {
            set new [expr {($word >> $bit) & 1}]
            if {$new != $level} { lappend flips [expr {$rise + $delay - 25e-12}] }
            set level $new
        }
        dict set signals v(q$bit) [logic [expr {([lindex $words 0] >> $bit) & 1}] $flips]
    }
    set wave [synthetic 435e-9 50e-12 $signals]
    set vb {}
    foreach t [dict get $wave time] vdd [dict get $wave v(vdd)] {
        set v [expr {$t < 51e-9 ? 0.0 : 1.1 - 1.1 * exp(-($t - 51e-9) / 15e-9)}]
        if {$t > 240e-9 && $t < 242e-9} { set v [expr {$v + 0.02}] }
        if {$rippled} { set v [expr {$v + 0.04 * ($vdd - 1.85)}] }
        foreach rise $rises { if {$t > $rise + 6e-9 && $t < $rise + 8e-9} { set v [expr {$v + 1e-3}] } }
        lappend vb $v
    }
    dict set wave v(xmacro.xcol0.vb) $vb
    set names [list time v(vio) v(pd) v(vdd) v(xmacro.xcol0.vb)]
    for {set bit 0} {$bit < 16} {incr bit} { lappend names v(q$bit) }
    set channel [open $file w]
    puts $channel " [join $names { }]"
    set columns [lmap name $names { dict get $wave $name }]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel " [join [lmap column $columns { lindex $column $i }] { }]"
    }
    close $channel
}

proc psr_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

case psr_bench_known_answers {
    set folder [psr_folder psr_bench]
    psr_dat [file join $folder psr_ripple.dat] 1
    psr_dat [file join $folder psr_quiet.dat] 0
    set channel [open [file join $folder post.log] w]
    puts $channel [exec tclsh tb/measure.tcl psr $folder]
    close $channel
    set figures [measure::printed [file join $folder post.log]]
    same [dict get $figures bit_errors] 0
    near [dict get $figures t_ripple_ns] 5.0 0.01
    near [dict get $figures t_quiet_ns] 4.0 0.01
    near [dict get $figures access_slowdown_pct] 25.0 0.3
    # 2 mV each way and a 1 mV kick on the high level; the 20 mV kick at 240 ns lies outside
    near [dict get $figures vb_pp_mv] 5.0 0.01
    near [dict get $figures vb_quiet_pp_mv] 1.0 0.01
    near [dict get $figures vb_window_from_ns] 260.4 0.01
    near [dict get $figures vb_window_to_ns] 430.4 0.01
}

case psr_bench_without_waveforms_fails {
    fails { exec tclsh tb/measure.tcl psr [psr_folder psr_empty] } "*no waveform file*"
}

case psr_bench_without_pd_fails {
    set folder [psr_folder psr_no_pd]
    psr_dat [file join $folder psr_ripple.dat] 1
    psr_dat [file join $folder psr_quiet.dat] 0
    set channel [open [file join $folder psr_ripple.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder psr_ripple.dat] w]
    puts -nonewline $channel [string map {v(pd) v(pdx)} $text]
    close $channel
    fails { exec tclsh tb/measure.tcl psr $folder } "*no vector v(pd)*"
}
