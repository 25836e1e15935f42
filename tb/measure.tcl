#!/usr/bin/env tclsh
# usage: tclsh tb/measure.tcl BENCH ?FOLDER?
# reads the waveforms that the bench wrote with wrdata into FOLDER (default $SIGNOFF_DIR) and
# prints its figures as "name = number"; any missing or unreadable input stops with exit 1

namespace eval wave {}

# waveform files
# wrdata with wr_singlescale and wr_vecnames: a header of names, then one row a point
proc wave::load {file} {
    if {![file readable $file]} { error "no waveform file $file" }
    set channel [open $file r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ni {time frequency}} {
        close $channel
        error "no header of names in $file"
    }
    set count [llength $names]
    foreach name $names { set columns($name) {} }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $count} {
            close $channel
            error "$file line $row: [llength $fields] fields, header has $count"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$file line $row: not a number: $field"
            }
            lappend columns($name) $field
        }
    }
    close $channel
    if {[llength $columns([lindex $names 0])] < 2} { error "fewer than two points in $file" }
    return [array get columns]
}

proc wave::column {wave name} {
    if {![dict exists $wave $name]} { error "no vector $name in the waveforms" }
    return [dict get $wave $name]
}

# index of the last point at or before time t (binary search)
proc wave::index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    return $low
}

# value at time t, linear between points
proc wave::at {times values t} {
    set i [wave::index $times $t]
    if {$i >= [llength $times] - 1} { return [lindex $values end] }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# first crossing of level after time from and before time to: rise, fall or either;
# empty when there is none
proc wave::cross {times values level direction from to} {
    set i [wave::index $times $from]
    set last [expr {[llength $times] - 1}]
    while {$i < $last} {
        set t0 [lindex $times $i]
        if {$t0 > $to} break
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set t1 [lindex $times $i+1]
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to} { return $t }
        }
        incr i
    }
    return ""
}

proc wave::extreme {times values from to which} {
    wave::index $times $from
    wave::index $times $to
    set result [wave::at $times $values $from]
    set end [wave::at $times $values $to]
    set result [expr {$which eq "max" ? max($result, $end) : min($result, $end)}]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            set result [expr {$which eq "max" ? max($result, $v) : min($result, $v)}]
        }
    }
    return $result
}

# mean over a window, trapezoids between points
proc wave::average {times values from to} {
    if {$to <= $from} { error "empty window $from to $to" }
    wave::index $times $from
    wave::index $times $to
    set area 0.0
    set previous_t $from
    set previous_v [wave::at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} continue
        if {$t >= $to} break
        set area [expr {$area + ($v + $previous_v) * ($t - $previous_t) / 2}]
        set previous_t $t
        set previous_v $v
    }
    set v [wave::at $times $values $to]
    set area [expr {$area + ($v + $previous_v) * ($to - $previous_t) / 2}]
    return [expr {$area / ($to - $from)}]
}

# changes of logic level (above or below level) between from and to
proc wave::edges {times values level from to} {
    set count 0
    set state ""
    foreach t $times v $values {
        if {$t < $from} continue
        if {$t > $to} break
        set high [expr {$v > $level}]
        if {$state ne "" && $high != $state} { incr count }
        set state $high
    }
    if {$state eq ""} { error "no point between $from and $to" }
    return $count
}

# points above level between from and to
proc wave::points_high {times values level from to} {
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && $v > $level} { incr count }
    }
    return $count
}

namespace eval measure {}
namespace eval bench {}

# expected accesses, from tools/gen_stim.tcl: {op cycle address word} and the clock; op P is a
# word stored before the run (cycle -1)
proc measure::expected {file} {
    if {![file readable $file]} { error "no expectation file $file" }
    set channel [open $file r]
    set accesses {}
    set timing {}
    while {[gets $channel line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 2 && [lindex $fields 0] in {period first_rise}} {
            dict set timing [lindex $fields 0] [expr {[lindex $fields 1] * 1e-9}]
        } elseif {[llength $fields] == 4 && [lindex $fields 0] in {P W R X Z}
                  && [string is integer -strict [lindex $fields 1]]} {
            lappend accesses $fields
        } else {
            close $channel
            error "$file: unreadable line: $line"
        }
    }
    close $channel
    if {![dict exists $timing period] || ![dict exists $timing first_rise]} {
        error "$file: no clock"
    }
    return [list $timing $accesses]
}

# half the input supply at the run's end (a start-up bench ramps it from 0)
proc measure::half {wave {supply v(vio)}} {
    set level [lindex [wave::column $wave $supply] end]
    if {$level < 1.0} { error "supply reference $supply reads $level V" }
    return [expr {$level / 2}]
}

# reads against their expected words: bit errors at the end of each cycle, access time of every
# bit that changes from the read before, edges that arrive late or never, and Q edges beyond one
# per changed bit from the first read's sample on; Q is low after each time in cleared (the clock
# gate closing in power-down), so the read after one changes the bits that are high in its word
proc measure::reads {wave expectation {bits 16} {cleared {}}} {
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set first_rise [dict get $timing first_rise]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    for {set bit 0} {$bit < $bits} {incr bit} { set q($bit) [wave::column $wave v(q$bit)] }

    set errors 0
    set missing 0
    set worst 0.0
    set previous ""
    set first_sample ""
    set last_sample ""
    for {set bit 0} {$bit < $bits} {incr bit} { set changes($bit) 0 }
    foreach access $accesses {
        lassign $access op cycle address word
        if {$op ne "R"} continue
        set rise [expr {$first_rise + $cycle * $period}]
        set sample [expr {$rise + $period - 0.5e-9}]
        foreach t $cleared {
            if {$t < $rise && ($last_sample eq "" || $t > $last_sample)} {
                # the clear itself takes each high bit down once
                for {set bit 0} {$bit < $bits} {incr bit} {
                    if {$previous ne "" && (($previous >> $bit) & 1)} { incr changes($bit) }
                }
                set previous 0
            }
        }
        if {$first_sample eq ""} { set first_sample $sample }
        set last_sample $sample
        for {set bit 0} {$bit < $bits} {incr bit} {
            set expected [expr {($word >> $bit) & 1}]
            set got [expr {[wave::at $times $q($bit) $sample] > $half}]
            if {$got != $expected} { incr errors }
            if {$previous eq "" || ((($previous ^ $word) >> $bit) & 1) == 0} continue
            incr changes($bit)
            set edge [wave::cross $times $q($bit) $half either $rise [expr {$rise + $period}]]
            if {$edge eq ""} {
                incr missing
            } else {
                set worst [expr {max($worst, $edge - $rise)}]
            }
        }
        set previous $word
    }
    if {$first_sample eq ""} { error "no read in the expectation" }

    set extra 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set count [wave::edges $times $q($bit) $half $first_sample $last_sample]
        incr extra [expr {abs($count - $changes($bit))}]
    }
    return [dict create bit_errors [expr {$errors + $missing}] edges_missing $missing \
                access $worst q_extra_edges $extra]
}

# least time from a read-1 decision (OUT rising) to the sense strobe, over every read and bit;
# a strobe or decision that never comes gives -20 ns
proc measure::strobe_slack {wave expectation {bits 16}} {
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set first_rise [dict get $timing first_rise]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set strobe [wave::column $wave v(xmacro.se)]
    set slack ""
    foreach access $accesses {
        lassign $access op cycle address word
        if {$op ne "R"} continue
        set rise [expr {$first_rise + $cycle * $period}]
        set se [wave::cross $times $strobe $half rise $rise [expr {$rise + $period / 2}]]
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {(($word >> $bit) & 1) == 0} continue
            set out [wave::column $wave v(xmacro.out$bit)]
            set decision [wave::cross $times $out $half rise $rise [expr {$rise + $period}]]
            if {$se eq "" || $decision eq ""} {
                set margin -20e-9
            } else {
                set margin [expr {$se - $decision}]
            }
            if {$slack eq "" || $margin < $slack} { set slack $margin }
        }
    }
    if {$slack eq ""} { error "no read of a 1 in the expectation" }
    return $slack
}

# reads accepted with RDY high: the first one's sample time, and how many were wrong; Q is
# sampled at the specification's access limit after the rise
proc measure::wake_reads {wave expectation access_limit {bits 16}} {
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set first_rise [dict get $timing first_rise]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set ready [wave::column $wave v(rdy)]
    for {set bit 0} {$bit < $bits} {incr bit} { set q($bit) [wave::column $wave v(q$bit)] }
    set first ""
    set wrong 0
    set accepted 0
    foreach access $accesses {
        lassign $access op cycle address word
        if {$op ne "R"} continue
        set rise [expr {$first_rise + $cycle * $period}]
        if {[wave::at $times $ready $rise] <= $half} continue
        incr accepted
        set sample [expr {$rise + $access_limit}]
        set errors 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set got [expr {[wave::at $times $q($bit) $sample] > $half}]
            if {$got != (($word >> $bit) & 1)} { incr errors }
        }
        if {$errors > 0} { incr wrong }
        if {$first eq ""} { set first $sample }
    }
    return [dict create first $first wrong $wrong accepted $accepted]
}

# the time Q is valid in the read whose clock rises at rise: its latest Q edge within limit of
# the rise, or the rise itself when no bit changes
proc measure::valid_after {wave rise limit {bits 16}} {
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set valid $rise
    for {set bit 0} {$bit < $bits} {incr bit} {
        set values [wave::column $wave v(q$bit)]
        set from $rise
        while {[set edge [wave::cross $times $values $half either $from [expr {$rise + $limit}]]] ne ""} {
            set valid [expr {max($valid, $edge)}]
            set from [expr {$edge + 1e-12}]
        }
    }
    return $valid
}

# mean of the quiet levels (each {time value}) from from to to; two at least
proc measure::level_mean {levels from to} {
    set sum 0.0
    set count 0
    foreach level $levels {
        lassign $level t v
        if {$t >= $from && $t < $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count < 2} {
        error "$count quiet levels from [format %.2f [expr {$from * 1e9}]] to [format %.2f [expr {$to * 1e9}]] ns, too few for a mean"
    }
    return [list [expr {$sum / $count}] $count]
}

# scatter of the quiet levels from from to to about their straight line
proc measure::level_scatter {levels from to} {
    set points {}
    foreach level $levels {
        lassign $level t v
        if {$t >= $from && $t < $to} { lappend points $t $v }
    }
    set n [expr {[llength $points] / 2}]
    if {$n < 4} { return 0.0 }
    set st 0.0
    set sv 0.0
    foreach {t v} $points { set st [expr {$st + $t}] ; set sv [expr {$sv + $v}] }
    set mt [expr {$st / $n}]
    set mv [expr {$sv / $n}]
    set stt 0.0
    set stv 0.0
    foreach {t v} $points {
        set stt [expr {$stt + ($t - $mt) ** 2}]
        set stv [expr {$stv + ($t - $mt) * ($v - $mv)}]
    }
    set slope [expr {$stv / $stt}]
    set residue 0.0
    foreach {t v} $points { set residue [expr {$residue + ($v - $mv - $slope * ($t - $mt)) ** 2}] }
    return [expr {sqrt($residue / ($n - 2))}]
}

# the final value of a node after release and its tail, from quiet levels: the mean level of
# each quiet span (a stretch where no read acts) at the span's middle. The run after release
# is cut into quarters; the last quarter gives the final value, and the drift is the move from
# its first half to its second. The tail's time constant comes from the means of the last three
# quarters (a geometric decay of their steps), when the first step exceeds both the drift limit
# and twice the levels' scatter; a second step lost in the scatter counts as twice the scatter.
# Empty tau: no tail seen.
proc measure::tail {times values release level_spans drift_limit} {
    set levels {}
    foreach span $level_spans {
        lassign $span from to
        if {$from < $release} continue
        lappend levels [list [expr {($from + $to) / 2}] [wave::average $times $values $from $to]]
    }
    set end [lindex $level_spans end 1]
    set quarter [expr {($end - $release) / 4}]
    for {set k 1} {$k <= 3} {incr k} {
        lassign [measure::level_mean $levels [expr {$end - (4 - $k) * $quarter}] [expr {$end - (3 - $k) * $quarter}]] mean($k) count($k)
    }
    lassign [measure::level_mean $levels [expr {$end - $quarter}] [expr {$end - $quarter / 2}]] early
    lassign [measure::level_mean $levels [expr {$end - $quarter / 2}] $end] late
    set scatter [measure::level_scatter $levels [expr {$end - $quarter}] $end]
    set step1 [expr {$mean(2) - $mean(1)}]
    set step2 [expr {$mean(3) - $mean(2)}]
    set noise1 [expr {2 * $scatter * sqrt(1.0 / $count(1) + 1.0 / $count(2))}]
    set noise2 [expr {2 * $scatter * sqrt(1.0 / $count(2) + 1.0 / $count(3))}]
    set tau ""
    if {abs($step1) > max($noise1, $drift_limit)} {
        set ratio [expr {$step2 / $step1}]
        if {$ratio <= 0 || abs($step2) <= $noise2} { set ratio [expr {$noise2 / abs($step1)}] }
        if {$ratio >= 1} {
            set tau Inf
        } elseif {$ratio > 0} {
            set tau [expr {$quarter / log(1 / $ratio)}]
        } else {
            set tau 0.0
        }
    }
    return [dict create final $mean(3) drift [expr {$late - $early}] tau $tau scatter $scatter \
                quarter $quarter end $end]
}

# settling of a bias node after release, from its power-down state to within tolerance of its
# final value (measure::tail), judged on every waveform point of the quiet spans: the first
# instant from which every such point is within tolerance, interpolated between two points of
# one span. No figure (an empty settle, with the reason) while the last quarter drifts by more
# than drift_limit, when the run after release is shorter than five tail time constants, when
# the node was not below half its final value at release, or when it never settles.
proc measure::settle {times values release spans level_spans tolerance drift_limit} {
    set result [measure::tail $times $values $release $level_spans $drift_limit]
    dict set result settle ""
    dict set result reason ""
    set final [dict get $result final]
    set drift [dict get $result drift]
    set tau [dict get $result tau]
    set length [expr {[dict get $result end] - $release}]
    set reasons {}
    if {abs($drift) > $drift_limit} {
        lappend reasons [format "the node still drifts %.3f mV over the last %.1f ns (limit %.3f mV)" \
            [expr {$drift * 1e3}] [expr {[dict get $result quarter] * 1e9}] [expr {$drift_limit * 1e3}]]
    }
    if {$tau ne "" && 5 * $tau > $length} {
        lappend reasons [format "the run lasts %.1f ns after release, under five tail time constants (tail %s)" \
            [expr {$length * 1e9}] [expr {$tau eq "Inf" ? "not decaying" : [format "%.1f ns" [expr {$tau * 1e9}]]}]]
    }
    if {[wave::at $times $values $release] >= $final / 2} {
        lappend reasons "the node was not below half its final value at release"
    }
    if {[llength $reasons] > 0} {
        dict set result reason [join $reasons "; "]
        return $result
    }

    # quiet points in time order, each with its span
    set points {}
    set index 0
    foreach span $spans {
        lassign $span from to
        set from [expr {max($from, $release)}]
        if {$to <= $from} { incr index ; continue }
        lappend points [list $from [wave::at $times $values $from] $index]
        foreach t $times v $values {
            if {$t > $from && $t < $to} { lappend points [list $t $v $index] }
        }
        lappend points [list $to [wave::at $times $values $to] $index]
        incr index
    }
    if {[llength $points] == 0} { error "no quiet point after release" }
    set last_out ""
    for {set i [expr {[llength $points] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $points $i 1] - $final) > $tolerance} { set last_out $i ; break }
    }
    if {$last_out eq ""} { error "the node is within tolerance of its final value from release on" }
    if {$last_out == [llength $points] - 1} {
        dict set result reason "the node is not within tolerance at the run's end"
        return $result
    }
    lassign [lindex $points $last_out] t0 v0 span0
    lassign [lindex $points $last_out+1] t1 v1 span1
    set settled $t1
    if {$span0 == $span1 && $v1 != $v0} {
        set edge [expr {$v0 > $final ? $final + $tolerance : $final - $tolerance}]
        set settled [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    }
    dict set result settle [expr {$settled - $release}]
    return $result
}

# every access of the expectation as the macro met it: RDY and the clock gate CKEN at its CLK
# rise, the word on Q at the access limit after the rise (reads), and, while RDY is low and the
# gate open, the Q edges from the rise until the gate closes or the cycle ends
proc measure::accesses {wave expectation access_limit {bits 16}} {
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set first_rise [dict get $timing first_rise]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set ready [wave::column $wave v(rdy)]
    set gate [wave::column $wave v(xmacro.cken)]
    for {set bit 0} {$bit < $bits} {incr bit} { set q($bit) [wave::column $wave v(q$bit)] }
    set records {}
    foreach access $accesses {
        lassign $access op cycle address word
        if {$op eq "P"} continue
        set rise [expr {$first_rise + $cycle * $period}]
        set end [expr {$rise + $period}]
        set record [dict create op $op cycle $cycle address $address word $word rise $rise]
        set is_ready [expr {[wave::at $times $ready $rise] > $half}]
        set is_open [expr {[wave::at $times $gate $rise] > $half}]
        dict set record ready $is_ready
        dict set record gate $is_open
        set got ""
        if {$op in {R Z}} {
            set got 0
            set sample [expr {$rise + $access_limit}]
            for {set bit 0} {$bit < $bits} {incr bit} {
                if {[wave::at $times $q($bit) $sample] > $half} { set got [expr {$got | (1 << $bit)}] }
            }
        }
        dict set record got $got
        set edges 0
        if {!$is_ready && $is_open} {
            set close [wave::cross $times $gate $half fall $rise $end]
            if {$close eq ""} { set close $end }
            for {set bit 0} {$bit < $bits} {incr bit} {
                incr edges [wave::edges $times $q($bit) $half $rise $close]
            }
        }
        dict set record edges $edges
        lappend records $record
    }
    return $records
}

proc measure::ones {word} {
    set count 0
    while {$word != 0} { incr count [expr {$word & 1}] ; set word [expr {$word >> 1}] }
    return $count
}

# refused accesses (X, Z): those that met RDY high, the bits that the first read with RDY high
# after a refused write finds changed, and the Q edges while the gate was open; the expectation
# holds every refused write as not taken
proc measure::refused {records {bits 16}} {
    set mask [expr {(1 << $bits) - 1}]
    set taken 0
    set changed 0
    set q_edges 0
    set open 0
    set pending {}
    foreach record $records {
        foreach key {op address word ready gate got edges} { set $key [dict get $record $key] }
        if {$op in {X Z}} {
            if {$ready} { incr taken }
            if {!$ready && $gate} { incr open ; incr q_edges $edges }
            if {$op eq "X"} { dict set pending $address 1 }
        } elseif {$op eq "W" && $ready} {
            dict unset pending $address
        } elseif {$op eq "R" && $ready && [dict exists $pending $address]} {
            incr changed [measure::ones [expr {($got ^ $word) & $mask}]]
            dict unset pending $address
        }
    }
    if {[dict size $pending] > 0} {
        error "refused writes to [join [lsort -integer [dict keys $pending]] {, }] never read back"
    }
    return [dict create taken $taken changed_bits $changed q_edges $q_edges open_cycles $open]
}

# reads from a cold start: the data are unknown until a write taken with RDY high; every read
# with RDY high of a known word is judged; the cycles of reads refused with RDY low are listed
proc measure::cold_reads {records {bits 16}} {
    set mask [expr {(1 << $bits) - 1}]
    set errors 0
    set wrong 0
    set judged 0
    set refused {}
    foreach record $records {
        foreach key {op cycle address word ready got} { set $key [dict get $record $key] }
        if {$op eq "W" && $ready} { set memory($address) [expr {$word & $mask}] }
        if {$op ne "R"} continue
        if {!$ready} { lappend refused $cycle ; continue }
        if {![info exists memory($address)]} continue
        incr judged
        set count [measure::ones [expr {($got ^ $memory($address)) & $mask}]]
        incr errors $count
        if {$count > 0} { incr wrong }
    }
    return [dict create bit_errors $errors wrong $wrong judged $judged refused $refused]
}

# power-down entry: the write in flight as PD rises (the write whose cycle holds the rise) may
# complete or not, so its word reads back wholly old or wholly new until the next write to it;
# every other read with RDY high gives the expected word; an access that meets RDY otherwise than
# its op expects (W, R high; X, Z low) is a sequence error
proc measure::pd_entry {records expectation pd_rises {bits 16}} {
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set mask [expr {(1 << $bits) - 1}]
    foreach access $accesses {
        lassign $access op cycle address word
        if {$op eq "P"} { set memory($address) [expr {$word & $mask}] }
    }
    set in_flight {}
    foreach t $pd_rises {
        set found ""
        foreach record $records {
            set rise [dict get $record rise]
            if {[dict get $record op] eq "W" && $rise <= $t && $t < $rise + $period} { set found [dict get $record cycle] }
        }
        if {$found eq ""} { error "no write in flight at the PD rise at [expr {$t * 1e9}] ns" }
        lappend in_flight $found
    }
    set sequence 0
    set partial 0
    set errors 0
    foreach record $records {
        foreach key {op cycle address word ready got} { set $key [dict get $record $key] }
        set word [expr {$word & $mask}]
        if {($op in {W R}) != $ready} { incr sequence }
        if {$op eq "W" && $cycle in $in_flight} {
            if {![info exists memory($address)]} { error "write in flight at cycle $cycle to a word not known" }
            set either($address) [list $memory($address) $word]
            set memory($address) $word
        } elseif {$op eq "W" && $ready} {
            set memory($address) $word
            unset -nocomplain either($address)
        } elseif {$op eq "R" && $ready} {
            set got [expr {$got & $mask}]
            if {[info exists either($address)]} {
                if {$got ni $either($address)} { incr partial }
            } else {
                incr errors [measure::ones [expr {$got ^ $word}]]
            }
        }
    }
    return [dict create sequence $sequence partial $partial bit_errors $errors in_flight [llength $in_flight]]
}

# every crossing of level in one direction between from and to
proc measure::crossings {times values level direction from to} {
    set result {}
    while {[set t [wave::cross $times $values $level $direction $from $to]] ne ""} {
        lappend result $t
        set from [expr {$t + 1e-12}]
    }
    return $result
}

# PD rises after time from, each with its phase after the CLK rise before it (within one period);
# exactly count rises at count distinct phases, else no figure
proc measure::pd_phases {wave from count period} {
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set rises [measure::crossings $times [wave::column $wave v(pd)] $half rise $from [lindex $times end]]
    if {[llength $rises] != $count} { error "[llength $rises] PD rises, not $count" }
    set clock [wave::column $wave v(clk)]
    set phases {}
    foreach t $rises {
        set edges [measure::crossings $times $clock $half rise [expr {max($t - $period, [lindex $times 0])}] $t]
        if {[llength $edges] == 0} { error "no CLK rise within a period before the PD rise at [expr {$t * 1e9}] ns" }
        lappend phases [expr {$t - [lindex $edges end]}]
    }
    set rounded {}
    foreach phase $phases { lappend rounded [format %.1f [expr {$phase * 1e9}]] }
    if {[llength [lsort -unique -real $rounded]] != $count} { error "PD phases not distinct: $rounded ns" }
    return [list $rises $phases]
}

# mean current drawn from a supply through its source (ngspice's source current is negative
# while the supply delivers); a supply that delivers nothing or takes current back gives no figure
proc measure::drawn {wave name from to} {
    set current [wave::average [wave::column $wave time] [wave::column $wave $name] $from $to]
    if {$current >= 0} { error "no current drawn through $name from [expr {$from * 1e9}] to [expr {$to * 1e9}] ns" }
    return [expr {-$current}]
}

# wake-up after the PD release at release: reads accepted with RDY high, the wrong ones, and,
# when none is wrong, the time from release to Q valid in the first (its latest Q edge)
proc measure::wake {wave expectation release access_limit {bits 16}} {
    set reads [measure::wake_reads $wave $expectation $access_limit $bits]
    if {[dict get $reads accepted] == 0} { error "no read accepted with RDY high" }
    set time ""
    if {[dict get $reads wrong] == 0} {
        set rise [expr {[dict get $reads first] - $access_limit}]
        set time [expr {[measure::valid_after $wave $rise $access_limit $bits] - $release}]
    }
    return [dict create wrong [dict get $reads wrong] accepted [dict get $reads accepted] time $time]
}

# read-1 and read-0 margins from triangle ramps of added bitline current: the decision flips
# on the way up and back on the way down; the mean of the two cancels the comparator's lag
proc measure::margin {wave start peak end low slope {supply v(vio)}} {
    set half [measure::half $wave $supply]
    set times [wave::column $wave time]
    set result {}
    foreach {name vector up down} {read1 v(out1) fall rise read0 v(out0) rise fall} {
        set values [wave::column $wave $vector]
        set first [wave::cross $times $values $half $up $start $peak]
        set second [wave::cross $times $values $half $down $peak $end]
        if {$first eq "" || $second eq ""} { error "no decision flip of $vector on both ramps" }
        set current [expr {($slope * ($first - $start) + $slope * ($end - $second)) / 2 + $low}]
        dict set result $name $current
    }
    return $result
}

# phase margin at the first fall of the loop gain through 0 dB; the loop gain is the return
# ratio, whose phase starts near 0 degrees in a negative-feedback loop
proc measure::phase_margin {wave} {
    set frequency [wave::column $wave frequency]
    set gain [wave::column $wave gain_db]
    set phase [wave::column $wave phase_deg]
    if {[lindex $gain 0] <= 0} { error "loop gain at low frequency is [lindex $gain 0] dB" }
    if {abs([lindex $phase 0]) > 45} {
        error "loop gain's phase at low frequency is [lindex $phase 0] deg: not a negative-feedback loop"
    }
    set unity [wave::cross $frequency $gain 0 fall [lindex $frequency 0] [lindex $frequency end]]
    if {$unity eq ""} { error "loop gain never falls through 0 dB" }
    set at_unity [wave::at $frequency $phase $unity]
    set margin [expr {$at_unity > 0 ? $at_unity - 180 : $at_unity + 180}]
    return [dict create pm $margin unity $unity dc_gain [lindex $gain 0]]
}

# hold: each input pin's change after a clock rise, and whether the latches took its new value;
# changes before the stated hold sweep the latches' closing, which lies between the latest
# change taken and the first later one refused, so the margin is taken from the latter
proc measure::hold {wave expectation_file} {
    set channel [open $expectation_file r]
    set hold ""
    set rises {}
    set changes {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match "#*" $line] || [llength $fields] == 0} continue
        switch -- [lindex $fields 0] {
            hold   { set hold [expr {[lindex $fields 1] * 1e-9}] }
            rise   { lappend rises [expr {[lindex $fields 1] * 1e-9}] }
            change { lappend changes [lindex $fields 1] [lindex $fields 2] }
            default { close $channel ; error "$expectation_file: unreadable line: $line" }
        }
    }
    close $channel
    if {$hold eq "" || [llength $rises] == 0 || [llength $changes] == 0} {
        error "$expectation_file: no hold, rise or change"
    }
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set clock [wave::column $wave v(clk)]
    set latest ""
    set violations 0
    set refused {}
    set cycle 0
    foreach rise $rises {
        set edge [wave::cross $times $clock $half rise [expr {$rise - 1e-9}] [expr {$rise + 1e-9}]]
        if {$edge eq ""} { error "no clock rise near [expr {$rise * 1e9}] ns" }
        foreach {pin rising} $changes {
            set new [expr {$cycle % 2 == 0 ? $rising : 1 - $rising}]
            set latched_name [expr {$pin in {ce we} ? "v(xctrl.${pin}l)" : "v([string index $pin 0]l[string range $pin 1 end])"}]
            set change [wave::cross $times [wave::column $wave v($pin)] $half either [expr {$edge - 1e-9}] [expr {$edge + 5e-9}]]
            if {$change eq ""} { error "no change of $pin after the rise at [expr {$rise * 1e9}] ns" }
            set offset [expr {$change - $edge}]
            set latched [expr {[wave::at $times [wave::column $wave $latched_name] [expr {$edge + 8e-9}]] > $half}]
            if {$offset >= $hold} {
                if {$latched == $new} { incr violations }
            } elseif {$latched == $new} {
                if {$latest eq "" || $offset > $latest} { set latest $offset }
            } else {
                lappend refused $offset
            }
        }
        incr cycle
    }
    if {$latest eq ""} { error "no change taken: the changes do not bracket the latches' closing" }
    set first_refused ""
    foreach offset $refused {
        if {$offset > $latest && ($first_refused eq "" || $offset < $first_refused)} { set first_refused $offset }
    }
    if {$first_refused eq ""} { error "no change refused after the latest taken: the changes do not bracket the latches' closing" }
    return [dict create latest $latest refused $first_refused violations $violations hold $hold]
}

# delay from the trigger's crossing of level (rise or fall) to the target's next crossing
# (rise or fall), both between from and to; an edge that never comes is an error
proc measure::delay {times trigger trigger_edge target target_edge level from to} {
    set start [wave::cross $times $trigger $level $trigger_edge $from $to]
    if {$start eq ""} { error "no trigger $trigger_edge between $from and $to" }
    set end [wave::cross $times $target $level $target_edge $start $to]
    if {$end eq ""} { error "no target $target_edge between $start and $to" }
    return [expr {$end - $start}]
}

# one column: word 0 holds 1 and is read at 150 and 190 ns, word 1 holds 0 and is read at
# 170 ns; read1 is the worse of the read after idle and the read after a read of 0
# read access of each polarity for the model's comparison: CLK pin rise to Q at half supply, over
# the reads accepted with RDY high that follow an accepted read, for the bits that change. Every
# accepted read must return its word, with Q within a tenth of the supply of a rail at the sample.
proc measure::polarity_access {wave expectation {bits 16}} {
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set first_rise [dict get $timing first_rise]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set clock [wave::column $wave v(clk)]
    set ready [wave::column $wave v(rdy)]
    for {set bit 0} {$bit < $bits} {incr bit} { set q($bit) [wave::column $wave v(q$bit)] }
    set worst [dict create rise "" fall ""]
    set count [dict create rise 0 fall 0]
    set previous ""
    foreach access $accesses {
        lassign $access op cycle address word
        if {$op ne "R"} continue
        set nominal [expr {$first_rise + $cycle * $period}]
        set rise [wave::cross $times $clock $half rise [expr {$nominal - $period / 4}] [expr {$nominal + $period / 4}]]
        if {$rise eq ""} { error "read at cycle $cycle: no CLK rise" }
        if {[wave::at $times $ready $rise] <= $half} {
            set previous ""
            continue
        }
        set sample [expr {$nominal + $period - 0.5e-9}]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set value [wave::at $times $q($bit) $sample]
            if {$value > 0.2 * $half && $value < 1.8 * $half} {
                error "read at cycle $cycle: Q$bit at $value V, no logic level"
            }
            if {($value > $half) != (($word >> $bit) & 1)} {
                error "read at cycle $cycle: Q$bit wrong"
            }
            if {$previous eq "" || ((($previous ^ $word) >> $bit) & 1) == 0} continue
            set direction [expr {(($word >> $bit) & 1) ? "rise" : "fall"}]
            set edge [wave::cross $times $q($bit) $half $direction $rise [expr {$rise + $period}]]
            if {$edge eq ""} { error "read at cycle $cycle: no $direction of Q$bit" }
            set delay [expr {$edge - $rise}]
            set old [dict get $worst $direction]
            if {$old eq "" || $delay > $old} { dict set worst $direction $delay }
            dict incr count $direction
        }
        set previous $word
    }
    foreach direction {rise fall} {
        if {[dict get $count $direction] == 0} { error "no Q $direction measured" }
    }
    return [dict create rise [dict get $worst rise] fall [dict get $worst fall] \
                rises [dict get $count rise] falls [dict get $count fall]]
}

# model against transistors on access, in per cent of the transistors' figure, the worse polarity
proc measure::access_error {model transistors} {
    set worst ""
    foreach direction {rise fall} {
        foreach view {model transistors} {
            set value [dict get [set $view] $direction]
            if {![string is double -strict $value]} { error "no $direction access from the $view" }
        }
        set reference [dict get $transistors $direction]
        if {$reference <= 0} { error "transistor $direction access $reference is not positive" }
        set error [expr {abs([dict get $model $direction] - $reference) / $reference * 100}]
        if {$worst eq "" || $error > $worst} { set worst $error }
    }
    return $worst
}

# the model's read parameters from the one-column read path: a read of 1 at cycle 2 and of 0 at
# cycle 3; a parameter whose edge is missing is left empty. The sense delay is the data column's,
# the strobe margin the dummy column's, so a data path that stops tracking the dummy shows as a
# model that no longer agrees with the macro.
proc measure::read_parameters {wave {first_rise 10e-9} {period 20e-9}} {
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set clock [wave::column $wave v(clk)]
    set result [dict create t_wl "" t_sense "" t_strobe "" t_q_rise "" t_q_fall ""]
    foreach {cycle wordline} {2 v(xslice.rwl0) 3 v(xslice.rwl1)} {
        set nominal [expr {$first_rise + $cycle * $period}]
        set rise($cycle) [wave::cross $times $clock $half rise [expr {$nominal - $period / 4}] [expr {$nominal + $period / 4}]]
        if {$rise($cycle) eq ""} { error "no CLK rise at cycle $cycle" }
        set end($cycle) [expr {$rise($cycle) + $period}]
        set strobe($cycle) [wave::cross $times [wave::column $wave v(xslice.se)] $half rise $rise($cycle) $end($cycle)]
        set line($cycle) [wave::cross $times [wave::column $wave $wordline] $half rise $rise($cycle) $end($cycle)]
    }
    if {$line(2) ne ""} {
        dict set result t_wl [expr {$line(2) - $rise(2)}]
        set decision [wave::cross $times [wave::column $wave v(xslice.out0)] $half rise $line(2) $end(2)]
        if {$decision ne ""} { dict set result t_sense [expr {$decision - $line(2)}] }
    }
    # the strobe margin is the timing block's own: SE after the dummy column's decision
    set dummy [wave::cross $times [wave::column $wave v(xslice.xtiming.dout)] $half rise $rise(2) $end(2)]
    if {$dummy ne "" && $strobe(2) ne ""} { dict set result t_strobe [expr {$strobe(2) - $dummy}] }
    set q [wave::column $wave v(q0)]
    if {$strobe(2) ne ""} {
        set edge [wave::cross $times $q $half rise $strobe(2) $end(2)]
        if {$edge ne ""} { dict set result t_q_rise [expr {$edge - $strobe(2)}] }
    }
    if {$strobe(3) ne ""} {
        set edge [wave::cross $times $q $half fall $strobe(3) $end(3)]
        if {$edge ne ""} { dict set result t_q_fall [expr {$edge - $strobe(3)}] }
    }
    return $result
}

# bias settling: BIAS_EN rise to BOK rise
proc measure::bias_settling {wave} {
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set enable [wave::cross $times [wave::column $wave v(be)] $half rise [lindex $times 0] [lindex $times end]]
    if {$enable eq ""} { error "BIAS_EN never rises" }
    set good [wave::cross $times [wave::column $wave v(bok)] $half rise $enable [lindex $times end]]
    if {$good eq ""} { error "BOK never rises" }
    return [expr {$good - $enable}]
}

proc measure::column {wave} {
    set times [wave::column $wave time]
    set supply [lindex [wave::column $wave v(vdd)] 0]
    if {$supply < 1.0} { error "supply v(vdd) reads $supply V" }
    set half [expr {$supply / 2}]
    set word0 [wave::column $wave v(rwl0)]
    set out [wave::column $wave v(out)]
    set idle [measure::delay $times $word0 rise $out rise $half 145e-9 165e-9]
    set release [measure::delay $times $word0 fall $out fall $half 155e-9 185e-9]
    set again [measure::delay $times $word0 rise $out rise $half 185e-9 205e-9]
    set zero_high [wave::extreme $times $out 172e-9 180e-9 max]
    if {$zero_high > $half} { error "the read of 0 gives [format %.3f $zero_high] V at the output" }
    return [dict create read1 [expr {max($idle, $again)}] idle $idle again $again release $release read0_high $zero_high]
}

# whole ripple periods between from and to, bounded by the supply's rises through the middle of
# its swing there; a swing under least is no ripple. Each period must lie within 1 % of their
# median, and the periods must hold at least one of the instants (read rises)
proc measure::ripple_window {times supply from to instants least} {
    set high [wave::extreme $times $supply $from $to max]
    set low [wave::extreme $times $supply $from $to min]
    if {$high - $low < $least} {
        error "the supply swings [format %.1f [expr {($high - $low) * 1e3}]] mV from [format %.2f [expr {$from * 1e9}]] to [format %.2f [expr {$to * 1e9}]] ns: no ripple period there"
    }
    set edges [measure::crossings $times $supply [expr {($high + $low) / 2}] rise $from $to]
    if {[llength $edges] < 2} {
        error "[llength $edges] supply rise from [format %.2f [expr {$from * 1e9}]] to [format %.2f [expr {$to * 1e9}]] ns: no whole ripple period there"
    }
    set gaps {}
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] { lappend gaps [expr {$next - $previous}] }
    set period [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        if {abs($next - $previous - $period) > 0.01 * $period} {
            error "supply rises at [format %.2f [expr {$previous * 1e9}]] and [format %.2f [expr {$next * 1e9}]] ns, not one period of [format %.2f [expr {$period * 1e9}]] ns apart"
        }
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set count 0
    foreach t $instants { if {$t >= $first && $t < $last} { incr count } }
    if {$count == 0} { error "no read rise in the ripple periods from [format %.2f [expr {$first * 1e9}]] to [format %.2f [expr {$last * 1e9}]] ns" }
    return [list $first $last [expr {[llength $edges] - 1}] $count]
}

# the figures that a bench printed in a log, one "name = value" line each
proc measure::printed {log} {
    if {![file readable $log]} { error "no log $log" }
    set channel [open $log r]
    set values {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    close $channel
    return $values
}

# benches

# the refused-access figures of a bench, from measure::refused
proc measure::print_refused {refused} {
    puts "refused_data_errors = [expr {[dict get $refused taken] + [dict get $refused changed_bits]}]"
    puts "refused_q_edges = [dict get $refused q_edges]"
    puts "refused_open_cycles = [dict get $refused open_cycles]"
}

proc bench::macro {folder} {
    set wave [wave::load [file join $folder macro.dat]]
    set expectation [measure::expected tb/stim/macro.exp]
    set reads [measure::reads $wave $expectation]
    set slack [measure::strobe_slack $wave $expectation]
    puts "bit_errors = [dict get $reads bit_errors]"
    puts "q_extra_edges = [dict get $reads q_extra_edges]"
    puts "se_slack_ns = [expr {$slack * 1e9}]"
    if {[dict get $reads edges_missing] == 0 && [dict get $reads access] > 0} {
        puts "t_access_ns = [expr {[dict get $reads access] * 1e9}]"
    }
}

proc bench::power {folder} {
    set wave [wave::load [file join $folder power.dat]]
    set reads [measure::reads $wave [measure::expected tb/stim/power.exp]]
    set times [wave::column $wave time]
    set power {}
    foreach macro_v [wave::column $wave v(vdd_source)] macro_i [wave::column $wave i(vsupply)] \
            logic_v [wave::column $wave v(vddl_source)] logic_i [wave::column $wave i(vlogic)] {
        lappend power [expr {-$macro_v * $macro_i - $logic_v * $logic_i}]
    }
    # the 32 alternating write and read cycles
    set p_active [wave::average $times $power 250e-9 890e-9]
    if {$p_active <= 0} { error "supply power reads $p_active W" }
    puts "bit_errors = [dict get $reads bit_errors]"
    puts "p_active_mw = [expr {$p_active * 1e3}]"
}

proc bench::psr {folder} {
    set expectation [measure::expected tb/stim/psr.exp]
    foreach run {ripple quiet} {
        set wave($run) [wave::load [file join $folder psr_$run.dat]]
        set reads($run) [measure::reads $wave($run) $expectation]
    }
    puts "bit_errors = [dict get $reads(ripple) bit_errors]"
    set rippled [dict get $reads(ripple) access]
    set quiet [dict get $reads(quiet) access]
    if {[dict get $reads(ripple) edges_missing] == 0 && [dict get $reads(quiet) edges_missing] == 0
        && $rippled > 0 && $quiet > 0} {
        puts "t_ripple_ns = [expr {$rippled * 1e9}]"
        puts "t_quiet_ns = [expr {$quiet * 1e9}]"
        puts "access_slowdown_pct = [expr {($rippled / $quiet - 1) * 100}]"
    }

    # VB over whole ripple periods holding the reads, from the row limit of bias start-up on
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set rises {}
    foreach access $accesses {
        lassign $access op cycle
        if {$op eq "R"} { lappend rises [expr {[dict get $timing first_rise] + $cycle * $period}] }
    }
    set times [wave::column $wave(ripple) time]
    set half [measure::half $wave(ripple)]
    set release [wave::cross $times [wave::column $wave(ripple) v(pd)] $half fall 40e-9 60e-9]
    if {$release eq ""} { error "no PD release near 51 ns" }
    set end [expr {min([lindex $rises end] + $period, [lindex $times end])}]
    lassign [measure::ripple_window $times [wave::column $wave(ripple) v(vdd)] \
                 [expr {$release + 200e-9}] $end $rises 0.02] from to periods inside
    foreach run {ripple quiet} {
        set t [wave::column $wave($run) time]
        set vb [wave::column $wave($run) v(xmacro.xcol0.vb)]
        set pp($run) [expr {[wave::extreme $t $vb $from $to max] - [wave::extreme $t $vb $from $to min]}]
    }
    puts "vb_pp_mv = [expr {$pp(ripple) * 1e3}]"
    puts "vb_quiet_pp_mv = [expr {$pp(quiet) * 1e3}]"
    puts "vb_window_from_ns = [expr {$from * 1e9}]"
    puts "vb_window_to_ns = [expr {$to * 1e9}]"
    puts "VB taken over $periods whole ripple periods holding $inside read rises, PD released at [format %.2f [expr {$release * 1e9}]] ns"
}

proc bench::park {folder} {
    set wave [wave::load [file join $folder park.dat]]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set end [lindex $times end]
    # after the clock has stopped: bias off, every wordline and Q low
    set high 0
    set names {v(xmacro.be) v(xmacro.cken)}
    for {set row 0} {$row < 16} {incr row} { lappend names v(xmacro.rwl$row) v(xmacro.wwl$row) v(q$row) }
    foreach name $names {
        incr high [wave::points_high $times [wave::column $wave $name] $half 400e-9 $end]
    }
    set settled [measure::drawn $wave i(vsupply) 0.9e-3 1e-3]
    set entry [measure::drawn $wave i(vsupply) 1e-6 2e-6]
    puts "high_samples = $high"
    puts "i_entry_ua = [expr {$entry * 1e6}]"
    puts "i_settled_ua = [expr {$settled * 1e6}]"
}

proc bench::margin {folder} {
    set wave [wave::load [file join $folder margin.dat]]
    # ramps from -6 to 30 uA at 0.3 uA/ns, from 10 ns to the peak at 130 ns and back; the top lies
    # above the 21 uA read-0 margin of a reference at twice its ratio (ff, -40 C), so that still
    # flips on the way up (the earlier top of 14 uA gave no flip there)
    set margins [measure::margin $wave 10e-9 130e-9 250e-9 -6e-6 0.3e3 v(vdd)]
    puts "read1_margin_ua = [expr {[dict get $margins read1] * 1e6}]"
    puts "read0_margin_ua = [expr {[dict get $margins read0] * 1e6}]"
}

# the lower phase margin of the states, with the state that gives it; every state must measure
proc measure::worst_margin {results} {
    set worst ""
    foreach {state result} $results {
        if {$worst eq "" || [dict get $result pm] < [dict get $results $worst pm]} { set worst $state }
    }
    if {$worst eq ""} { error "no loop state measured" }
    return $worst
}

# the FVF loop in a read of 1 (M1 at I_B - I_read/2) and of 0 (M1 at I_B + I_read/2)
proc bench::loop {folder} {
    set results {}
    foreach state {read1 read0} {
        dict set results $state [measure::phase_margin [wave::load [file join $folder loop_$state.dat]]]
    }
    set worst [measure::worst_margin $results]
    foreach state {read1 read0} {
        set result [dict get $results $state]
        puts "fvf_pm_${state}_deg = [dict get $result pm]"
        puts "fvf_unity_${state}_mhz = [expr {[dict get $result unity] / 1e6}]"
        puts "fvf_dc_gain_${state}_db = [dict get $result dc_gain]"
    }
    puts "fvf_pm_deg = [dict get $results $worst pm]"
}

# four columns read word 0, which holds 1 in each, at the clock rises of cycles 0 and 1
proc bench::strobe {folder} {
    set wave [wave::load [file join $folder strobe.dat]]
    set timing [dict create period 20e-9 first_rise 2e-9]
    set accesses {{R 0 0 15} {R 1 0 15}}
    set slack [measure::strobe_slack $wave [list $timing $accesses] 4]
    puts "decision_slack_ns = [expr {$slack * 1e9}]"
}

proc bench::column {folder} {
    set result [measure::column [wave::load [file join $folder column.dat]]]
    puts "t_read1_ns = [expr {[dict get $result read1] * 1e9}]"
    puts "t_read1_idle_ns = [expr {[dict get $result idle] * 1e9}]"
    puts "t_release_ns = [expr {[dict get $result release] * 1e9}]"
    puts "read0_out_max_v = [dict get $result read0_high]"
}

proc bench::hold {folder} {
    set result [measure::hold [wave::load [file join $folder hold.dat]] tb/stim/hold.exp]
    puts "hold_violations = [dict get $result violations]"
    puts "hold_taken_ns = [expr {[dict get $result latest] * 1e9}]"
    puts "hold_refused_ns = [expr {[dict get $result refused] * 1e9}]"
    puts "hold_margin_ns = [expr {([dict get $result hold] - [dict get $result refused]) * 1e9}]"
}

# start-up of the two-column copy from every node at 0 V: PD low, PD high, and the pin open
proc bench::startup {folder} {
    set expectation [measure::expected tb/stim/startup.exp]
    # the checkerboard pass, from cycle 14 (tools/gen_stim.tcl), must be accepted whole
    set pass 14
    set errors 0
    set wrong 0
    set refused 0
    set q_edges 0
    foreach run {pdlow pdhigh} {
        set wave [wave::load [file join $folder startup_$run.dat]]
        set records [measure::accesses $wave $expectation 10e-9 2]
        set reads [measure::cold_reads $records 2]
        if {[dict get $reads judged] == 0} { error "$run: no read judged" }
        incr errors [dict get $reads bit_errors]
        incr wrong [dict get $reads wrong]
        foreach cycle [dict get $reads refused] { if {$cycle >= $pass} { incr refused } }
        foreach record $records { incr q_edges [dict get $record edges] }
        puts "reads_judged_$run = [dict get $reads judged]"
    }
    puts "bit_errors = $errors"
    puts "wrong_reads = $wrong"
    puts "reads_refused = $refused"
    puts "refused_q_edges = $q_edges"

    # pin open: RDY low after the supply ramp, through the cold start and a second wake-up
    set wave [wave::load [file join $folder startup_nopin.dat]]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set gate [wave::column $wave v(xmacro.cken)]
    set end [lindex $times end]
    if {[wave::edges $times $gate $half 25e-9 $end] < 3} {
        error "nopin: the clock gate did not open, close and open again: the sequencer did not wake twice"
    }
    puts "nopin_rdy_samples = [wave::points_high $times [wave::column $wave v(rdy)] $half 25e-9 $end]"
}

# power-down entered at eight phases of the clock on the two-column copy
proc bench::pdphase {folder} {
    set wave [wave::load [file join $folder pdphase.dat]]
    set expectation [measure::expected tb/stim/pdphase.exp]
    lassign [measure::pd_phases $wave 60e-9 8 20e-9] rises phases
    set shown {}
    foreach phase $phases { lappend shown [format %.1f [expr {$phase * 1e9}]] }
    set records [measure::accesses $wave $expectation 10e-9 2]
    set entry [measure::pd_entry $records $expectation $rises 2]
    set refused [measure::refused $records 2]
    if {[dict get $refused open_cycles] == 0} { error "no refused access with the clock gate open" }
    puts "PD rises after the CLK rise (ns): [join $shown {, }]"
    puts "phases_run = [llength $phases]"
    puts "phase_errors = [expr {[dict get $entry sequence] + [dict get $entry partial] + [dict get $entry bit_errors]}]"
    puts "partial_words = [dict get $entry partial]"
    puts "sequence_errors = [dict get $entry sequence]"
    measure::print_refused $refused
}

# wake-up from power-down with a read every cycle once RDY is high
proc bench::wake {folder} {
    set wave [wave::load [file join $folder wake.dat]]
    set expectation [measure::expected tb/stim/wake.exp]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    set release [wave::cross $times [wave::column $wave v(pd)] $half fall 40e-9 60e-9]
    if {$release eq ""} { error "no PD release near 51 ns" }
    set wake [measure::wake $wave $expectation $release 10e-9]
    puts "wrong_reads = [dict get $wake wrong]"
    if {[dict get $wake time] ne ""} { puts "t_wake_ns = [expr {[dict get $wake time] * 1e9}]" }
    # VB of column 0, which holds 0 in every word: every point from release to the first read
    # accepted, then the last 2 ns of each cycle, where a read's kick on VB has died away
    lassign $expectation timing accesses
    set period [dict get $timing period]
    set first_rise [dict get $timing first_rise]
    set quiet 2e-9
    set end [lindex $times end]
    set ready [wave::column $wave v(rdy)]
    set first_read ""
    foreach access $accesses {
        lassign $access op cycle
        set rise [expr {$first_rise + $cycle * $period}]
        if {$op eq "R" && [wave::at $times $ready $rise] > $half} { set first_read $rise ; break }
    }
    if {$first_read eq ""} { error "no read accepted with RDY high" }
    set spans [list [list $release $first_read]]
    set levels {}
    for {set cycle 0} {$first_rise + $cycle * $period <= $end + 1e-12} {incr cycle} {
        set rise [expr {min($first_rise + $cycle * $period, $end)}]
        if {$rise - $quiet < $release} continue
        lappend levels [list [expr {$rise - $quiet}] $rise]
        if {$rise > $first_read} { lappend spans [list [expr {$rise - $quiet}] $rise] }
    }
    set vb [measure::settle $times [wave::column $wave v(xmacro.xcol0.vb)] $release $spans $levels 5e-3 0.2e-3]
    puts "vb_final_v = [dict get $vb final]"
    puts "vb_drift_mv = [expr {[dict get $vb drift] * 1e3}]"
    if {[string is double -strict [dict get $vb tau]] && [dict get $vb tau] ne "Inf"} {
        puts "vb_tail_ns = [expr {[dict get $vb tau] * 1e9}]"
    }
    if {[dict get $vb settle] ne ""} {
        puts "t_vb_settle_ns = [expr {[dict get $vb settle] * 1e9}]"
    } else {
        puts "no t_vb_settle_ns: [dict get $vb reason]"
    }
    set refused [measure::refused [measure::accesses $wave $expectation 10e-9] 16]
    if {[dict get $refused open_cycles] == 0} { error "no refused access with the clock gate open" }
    measure::print_refused $refused
}

# power-down during a write, 1 us with clock and inputs running, read back
proc bench::pd {folder} {
    set wave [wave::load [file join $folder pd.dat]]
    set expectation [measure::expected tb/stim/pd.exp]
    set half [measure::half $wave]
    set times [wave::column $wave time]
    # Q is cleared as the clock gate closes in power-down
    set cleared [measure::crossings $times [wave::column $wave v(xmacro.cken)] $half fall 60e-9 [lindex $times end]]
    if {[llength $cleared] == 0} { error "the clock gate never closed" }
    set reads [measure::reads $wave $expectation 16 $cleared]
    # wordline clocks while in power-down, after the access in flight
    set clocked 0
    foreach name {v(xmacro.rclk) v(xmacro.wclk)} {
        incr clocked [wave::points_high $times [wave::column $wave $name] $half 400e-9 1250e-9]
    }
    # currents over the last 750 ns of power-down: VDD alone, and the IBIAS pin
    set i_pd [measure::drawn $wave i(vsupply) 500e-9 1250e-9]
    set i_pin [expr {-[wave::average $times [wave::column $wave i(vpin_meter)] 500e-9 1250e-9]}]
    set refused [measure::refused [measure::accesses $wave $expectation 10e-9] 16]
    if {[dict get $refused open_cycles] == 0} { error "no refused access with the clock gate open" }
    puts "bit_errors = [dict get $reads bit_errors]"
    puts "i_pd_ua = [expr {$i_pd * 1e6}]"
    puts "i_pin_pd_ua = [expr {$i_pin * 1e6}]"
    puts "wordline_samples = $clocked"
    measure::print_refused $refused
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    lassign $argv bench folder
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} { puts stderr "no folder and no SIGNOFF_DIR"; exit 1 }
        set folder $env(SIGNOFF_DIR)
    }
    if {[info commands bench::$bench] eq ""} { puts stderr "no measurement for bench '$bench'"; exit 1 }
    if {[catch {bench::$bench $folder} message]} {
        puts stderr "measure $bench: $message"
        exit 1
    }
}
