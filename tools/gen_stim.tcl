#!/usr/bin/env tclsh
# gen_stim.tcl BENCH OUT: types out the input sources of a bench's access pattern. Each source
# drives the input of a kit inverter, so it carries the complement of the pin's level.

set period 20.0
set first_rise 10.0
set setup 7.0

# one access a cycle: {cycle op address data}, op W (write), R (read) or N (no access); a
# write or read issued while the macro must refuse it is X or Z
proc checker {address inverse} {
    set word 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {(($bit + $address + $inverse) % 2) == 1} { set word [expr {$word | (1 << $bit)}] }
    }
    return $word
}

proc pattern_macro {} {
    # write the checkerboard, read it, write its inverse, read that
    set accesses {}
    set cycle 12
    foreach {op inverse} {W 0 R 0 W 1 R 1} {
        for {set address 0} {$address < 16} {incr address} {
            lappend accesses [list $cycle $op $address [checker $address $inverse]]
            incr cycle
        }
    }

    # turnarounds, one for each address bit: read a row, write its neighbour with a word unlike
    # both rows, read the written row at once, then the first row again
    foreach {read write word} {3 2 0xFFFF 5 7 0x0000 9 13 0x33CC 6 14 0xC3A5} {
        lappend accesses [list $cycle R $read 0] [list [expr {$cycle + 1}] W $write $word]
        lappend accesses [list [expr {$cycle + 2}] R $write 0] [list [expr {$cycle + 3}] R $read 0]
        incr cycle 4
    }
    lappend accesses [list $cycle N 0 0]
    return $accesses
}

proc gray {n} { expr {$n ^ ($n >> 1)} }

proc pattern_power {} {
    # rows one address bit apart in turn: write a row with a word of its own, then read the row
    # written one step before; every word differs from the row read just before it is written,
    # so a write that lands on that row shows in the final pass, which reads every row again
    set accesses {}
    set cycle 12
    set seed 12345
    set words {}
    for {set step 0} {$step < 16} {incr step} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        lappend words [expr {($seed >> 8) & 0xFFFF}]
    }
    for {set step 0} {$step < 16} {incr step} {
        set word [lindex $words $step]
        if {$word == [checker [gray $step] 0] || ($step > 1 && $word == [lindex $words $step-2])} {
            error "power pattern: word of step $step repeats a word it must differ from"
        }
        lappend accesses [list $cycle W [gray $step] $word]
        lappend accesses [list [expr {$cycle + 1}] R [gray [expr {($step + 15) % 16}]] 0]
        incr cycle 2
    }
    for {set address 0} {$address < 16} {incr address} {
        lappend accesses [list $cycle R $address 0]
        incr cycle
    }
    lappend accesses [list $cycle N 0 0]
    return $accesses
}

proc pattern_pd {} {
    # a write in flight when PD rises 3 ns into cycle 12, reads while the sequencer drains, a read
    # in the drain cycle (16), writes of the complement of the stored word for 1 us of
    # power-down, writes and reads in the wake count (66 to 69), all to be refused, and after
    # release a read of every word; the drain read's word differs in every bit from Q
    set accesses [list [list 12 W 5 [checker 5 1]]]
    for {set cycle 13} {$cycle < 16} {incr cycle} { lappend accesses [list $cycle R 3 0] }
    lappend accesses [list 16 Z 0 0]
    for {set cycle 17} {$cycle < 70} {incr cycle} {
        set op [expr {$cycle < 66 || $cycle % 2 == 0 ? "X" : "Z"}]
        lappend accesses [list $cycle $op [expr {$cycle % 16}] 0]
    }
    lappend accesses [list 70 N 0 0]
    for {set cycle 72} {$cycle < 88} {incr cycle} { lappend accesses [list $cycle R [expr {$cycle % 16}] 0] }
    lappend accesses [list 88 N 0 0]
    return $accesses
}

proc pattern_wake {} {
    # PD falls 1 ns after the CLK rise of cycle 2: the sequencer wakes at 5, opens the clock gate
    # from 6 and raises RDY at 10; until then writes of the complement of the stored word and
    # reads, all to be refused, to words 8 on, which are read from 10 on; then a read every cycle
    # through all 16 words and words 10 to 15 again, so that a refused write is read back even
    # when RDY rises up to six cycles late (the reads before it are refused too)
    set accesses {}
    for {set cycle 2} {$cycle < 10} {incr cycle} {
        lappend accesses [list $cycle [expr {$cycle % 2 ? "Z" : "X"}] [expr {($cycle + 8) % 16}] 0]
    }
    for {set cycle 10} {$cycle < 32} {incr cycle} { lappend accesses [list $cycle R [expr {$cycle % 16}] 0] }
    return $accesses
}

proc pattern_startup {} {
    # from a cold start: a write and a read of word 0 in turn from cycle 2, with data that change
    # every pair, so a read accepted too early shows; from cycle 14, once RDY is high, the
    # checkerboard to words 0 to 7, then a read of each
    set accesses {}
    for {set cycle 2} {$cycle < 14} {incr cycle 2} {
        lappend accesses [list $cycle W 0 [checker 0 [expr {($cycle / 2 + 1) % 2}]]]
        lappend accesses [list [expr {$cycle + 1}] R 0 0]
    }
    set cycle 14
    foreach op {W R} {
        for {set address 0} {$address < 8} {incr address} {
            lappend accesses [list $cycle $op $address [checker $address 0]]
            incr cycle
        }
    }
    lappend accesses [list $cycle N 0 0]
    return $accesses
}

# power-down entry at eight phases of the clock, one event each 14 cycles from cycle 14
set pd_first 14
set pd_spacing 14
set pd_phases {0.5 3 5.5 8 10.5 13 15.5 18}
set pd_cycles 5

proc pattern_pdphase {} {
    # event k, from cycle s = 14 + 14 k: a write of the inverse to word k as PD rises; reads of
    # word k at s + 1 to s + 3, while RDY is still high; the drain cycle s + 4 and the wake count
    # s + 9 to s + 12 with the clock gate open and RDY low, power-down between: writes of the
    # complement of word 8 + k and reads of it in turn, all to be refused (the drain cycle reads
    # for even k, writes for odd k; a read of word 8 + k there would move Q in every bit); at
    # s + 13, with RDY high, a read of word 8 + k; after the eighth event a read of every word
    global pd_first pd_spacing pd_phases
    set ::pd_source 1
    set accesses {}
    for {set event 0} {$event < [llength $pd_phases]} {incr event} {
        set start [expr {$pd_first + $event * $pd_spacing}]
        set other [expr {8 + $event}]
        lappend accesses [list $start W $event [checker $event 1]]
        for {set step 1} {$step < 4} {incr step} { lappend accesses [list [expr {$start + $step}] R $event 0] }
        for {set step 4} {$step < 13} {incr step} {
            set op [expr {($step + $event) % 2 ? "X" : "Z"}]
            lappend accesses [list [expr {$start + $step}] $op $other 0]
        }
        lappend accesses [list [expr {$start + 13}] R $other 0]
    }
    set cycle [expr {$pd_first + [llength $pd_phases] * $pd_spacing}]
    for {set address 0} {$address < 16} {incr address} {
        lappend accesses [list $cycle R $address 0]
        incr cycle
    }
    lappend accesses [list $cycle N 0 0]
    return $accesses
}

# PD high from power-on to 51 ns, then high from each event's phase for pd_cycles cycles
proc write_pd {out} {
    global period first_rise pd_first pd_spacing pd_phases pd_cycles
    set line "vpd_n pd_n 0 pwl( 0 0 51.0n 0 51.1n {vdd}"
    set lines {}
    set event 0
    foreach phase $pd_phases {
        set rise [expr {$first_rise + ($pd_first + $event * $pd_spacing) * $period + $phase}]
        set fall [expr {$first_rise + ($pd_first + $event * $pd_spacing + $pd_cycles) * $period + 5.0}]
        foreach {time value} [list $rise {{vdd}} [expr {$rise + 0.1}] 0 $fall 0 [expr {$fall + 0.1}] {{vdd}}] {
            if {[string length $line] > 90} { lappend lines $line ; set line "+" }
            append line " [format %.2f $time]n $value"
        }
        incr event
    }
    lappend lines "$line)"
    puts $out [join $lines \n]
}

proc pattern_psr {} {
    # eight reads of words whose data alternate; the clock period of this bench is 21.25 ns, so
    # each read meets the 100 MHz ripple 1.25 ns later in its phase
    set ::period 21.25
    set accesses {}
    for {set cycle 12} {$cycle < 20} {incr cycle} { lappend accesses [list $cycle R [expr {$cycle - 12}] 0] }
    lappend accesses [list 20 N 0 0]
    return $accesses
}

proc pattern_park {} {
    # reads up to the one in flight when PD rises at cycle 12; the clock then runs five more
    # cycles and parks low
    set ::clock_cycles 18
    set accesses {}
    for {set cycle 2} {$cycle < 17} {incr cycle} { lappend accesses [list $cycle R [expr {$cycle % 16}] 0] }
    lappend accesses [list 17 N 0 0]
    return $accesses
}

# a clock of a fixed number of cycles that then stays low, as the complement for the inverter
proc write_clock {out cycles} {
    global period first_rise
    set line "vclk_n clk_n 0 pwl( 0 {vdd}"
    set lines {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {$first_rise + $cycle * $period}]
        set fall [expr {$rise + $period / 2}]
        foreach {time value} [list $rise {{vdd}} [expr {$rise + 0.1}] 0 $fall 0 [expr {$fall + 0.1}] {{vdd}}] {
            if {[string length $line] > 90} { lappend lines $line ; set line "+" }
            append line " [format %.2f $time]n $value"
        }
    }
    lappend lines "$line)"
    puts $out [join $lines \n]
}

proc level {word bit} { expr {($word >> $bit) & 1} }

proc write_sources {out accesses} {
    global period first_rise setup
    set names {ce we}
    for {set bit 0} {$bit < 4} {incr bit} { lappend names a$bit }
    for {set bit 0} {$bit < 16} {incr bit} { lappend names d$bit }
    foreach name $names { set points($name) {} ; set last($name) 0 }

    foreach access $accesses {
        lassign $access cycle op address word
        set time [expr {$first_rise + $cycle * $period - $setup}]
        set value(ce) [expr {$op ne "N"}]
        set value(we) [expr {$op in {W X}}]
        for {set bit 0} {$bit < 4} {incr bit} { set value(a$bit) [level $address $bit] }
        for {set bit 0} {$bit < 16} {incr bit} { set value(d$bit) [level $word $bit] }
        foreach name $names {
            if {$value($name) != $last($name)} {
                lappend points($name) [list $time $last($name)] [list [expr {$time + 0.1}] $value($name)]
                set last($name) $value($name)
            }
        }
    }

    foreach name $names {
        set text "0 {vdd}"
        foreach point $points($name) {
            lassign $point time logic
            append text " [format %.1f $time]n " [expr {$logic ? "0" : "{vdd}"}]
        }
        set line "v${name}_n ${name}_n 0 pwl("
        set words [regexp -all -inline {\S+} $text]
        set lines {}
        foreach {time_word value_word} $words {
            if {[string length $line] > 90} { lappend lines $line ; set line "+" }
            append line " $time_word $value_word"
        }
        lappend lines "$line)"
        puts $out [join $lines \n]
    }
}

# time points over each read, for the macro bench and the model bench's read (wake_ticks): a
# source of its own whose corners every tick from the wordline to Q hold the simulator's steps
# there under about 0.15 ns, since it restarts small after each corner and doubles. The default
# truncation tolerance at larger steps reads Q's edges about 0.5 ns early; these corners keep them
# within 0.05 ns of corners every 0.1 ns at a twentieth more points, while the rest of the run
# takes the steps that the tolerance allows.
set tick_from 0.5
set tick_to 8.9
set tick 0.4

proc write_ticks {out accesses} {
    global period first_rise tick_from tick_to tick
    set line "vtick tick 0 pwl( 0 0"
    set lines {}
    set level 0
    foreach access $accesses {
        lassign $access cycle op
        if {$op ne "R"} continue
        set rise [expr {$first_rise + $cycle * $period}]
        set count [expr {int(($tick_to - $tick_from) / $tick + 1e-9)}]
        for {set step 0} {$step <= $count} {incr step} {
            set level [expr {1 - $level}]
            if {[string length $line] > 90} { lappend lines $line ; set line "+" }
            append line [format " %.2fn %s" [expr {$rise + $tick_from + $step * $tick}] [expr {$level ? "1m" : "0"}]]
        }
    }
    lappend lines "$line)"
    puts $out [join $lines \n]
    puts $out "rtick tick 0 1k"
}

# stored data at the start: every cell's Q and QB set by .ic. The macro benches simulate the
# extracted column, a flat netlist whose storage nets are labelled xcellN_q and xcellN_qb
# (layout/column.tcl), so the names are the extracted ones, not the schematic's xcellN.q.
proc write_state {out inverse blank {mask 0xFFFF} {columns 16}} {
    puts $out ".ic v(xmacro.xctrl.ckl)=0 v(xmacro.xctrl.cklb)={vdd}"
    for {set row 0} {$row < 16} {incr row} {
        set word [expr {$blank ? 0 : [checker $row $inverse] & $mask}]
        for {set column 0} {$column < $columns} {incr column} {
            set cell "xmacro.xcol$column.xcell$row"
            set q [level $word $column]
            puts $out ".ic v(${cell}_q)=[expr {$q ? "{vdd}" : "0"}] v(${cell}_qb)=[expr {$q ? "0" : "{vdd}"}]"
        }
    }
}

# the preload of each bench, and the data of each refused write: the complement of the word
# stored at its address, so a write that lands changes every bit
array set preloads {
    macro zero power checker pd checker psr checker park checker wake wake startup none
    pdphase checker
}

proc preload {kind row} {
    switch -- $kind {
        zero    { return 0 }
        checker { return [checker $row 0] }
        wake    { return [expr {[checker $row 0] & 0xFFFE}] }
        none    { return -1 }
    }
    error "no preload $kind"
}

proc complement_refused {accesses kind} {
    for {set row 0} {$row < 16} {incr row} { set memory($row) [preload $kind $row] }
    set result {}
    foreach access $accesses {
        lassign $access cycle op address word
        switch -- $op {
            W { set memory($address) $word }
            X {
                if {$memory($address) < 0} { error "refused write at cycle $cycle to a word not known" }
                set word [expr {~$memory($address) & 0xFFFF}]
            }
        }
        lappend result [list $cycle $op $address $word]
    }
    return $result
}

# expected words: the preload (P, where it is known), then each read's data from the preload and
# the writes taken before it, -1 where nothing is known yet (a cold start); a refused write or
# read (X, Z) carries the word that must stay stored
proc write_expected {out accesses kind} {
    global period first_rise
    for {set row 0} {$row < 16} {incr row} { set memory($row) [preload $kind $row] }
    puts $out "period $period"
    puts $out "first_rise $first_rise"
    for {set row 0} {$row < 16} {incr row} {
        if {$memory($row) >= 0} { puts $out [format "P -1 %d %d" $row $memory($row)] }
    }
    foreach access $accesses {
        lassign $access cycle op address word
        switch -- $op {
            W { set memory($address) $word }
            R - X - Z { set word $memory($address) }
            N { continue }
        }
        puts $out [format "%s %d %d %d" $op $cycle $address $word]
    }
}

lassign $argv bench out_file
set out [open $out_file w]
puts $out "* generated by tools/gen_stim.tcl $bench; do not edit"
switch -- $bench {
    ic_zero    { write_state $out 0 1 }
    ic_checker { write_state $out 0 0 }
    ic_wake    { write_state $out 0 0 0xFFFE }
    ic_narrow  { write_state $out 0 0 0xFFFF 2 }
    wake_ticks { write_ticks $out [pattern_wake] }
    default {
        set accesses [complement_refused [pattern_$bench] $preloads($bench)]
        write_sources $out $accesses
        if {[info exists clock_cycles]} { write_clock $out $clock_cycles }
        if {[info exists pd_source]} { write_pd $out }
        if {$bench eq "macro"} { write_ticks $out $accesses }
        set expected [open [file rootname $out_file].exp w]
        puts $expected "# generated by tools/gen_stim.tcl $bench; do not edit"
        write_expected $expected $accesses $preloads($bench)
        close $expected
    }
}
close $out
