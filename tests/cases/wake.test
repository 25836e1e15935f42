# wake-up: the first read accepted with RDY high, wrong reads, and the settling of VB

proc wake_wave {ready_at q_flips} {
    set file $::scratch/wake.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0} {R 2 1 1} {R 3 2 0} {R 4 3 1} {R 5 4 0}}
    set signals [dict create v(vio) {{0 1.8}} v(rdy) [logic 0 [list $ready_at]] v(q0) [logic 0 $q_flips]]
    return [list [synthetic 140e-9 10e-12 $signals] [measure::expected $file]]
}

case first_accepted_read {
    # RDY rises at 45 ns: the reads at 50, 70, 90 and 110 ns are accepted
    lassign [wake_wave 45e-9 {53e-9 73e-9 93e-9 113e-9}] wave expectation
    set result [measure::wake_reads $wave $expectation 10e-9 1]
    near [dict get $result first] 60e-9 1e-12
    same [dict get $result wrong] 0
    same [dict get $result accepted] 4
}

case wrong_read_counted {
    # Q stays high from 53 ns: the reads at 70 and 110 ns return 1 where 0 is stored
    lassign [wake_wave 45e-9 {53e-9}] wave expectation
    same [dict get [measure::wake_reads $wave $expectation 10e-9 1] wrong] 2
}

case refused_reads_not_judged {
    # RDY high only from 85 ns: the first two reads are refused, whatever Q shows
    lassign [wake_wave 85e-9 {73e-9 93e-9}] wave expectation
    set result [measure::wake_reads $wave $expectation 10e-9 1]
    near [dict get $result first] 100e-9 1e-12
    same [dict get $result wrong] 1
}

# the wake bench's quiet spans: every point from release to the first read accepted, then the
# last 2 ns before each CLK rise (rises every 20 ns from 10 ns); quiet levels in the last 2 ns
# of every cycle from release on
proc quiet {release first_read end} {
    set spans [list [list $release $first_read]]
    set levels {}
    for {set cycle 0} {10e-9 + $cycle * 20e-9 <= $end + 1e-12} {incr cycle} {
        set rise [expr {min(10e-9 + $cycle * 20e-9, $end)}]
        if {$rise - 2e-9 < $release} continue
        lappend levels [list [expr {$rise - 2e-9}] $rise]
        if {$rise > $first_read} { lappend spans [list [expr {$rise - 2e-9}] $rise] }
    }
    return [list $spans $levels]
}

proc settling {values_of {end 500e-9}} {
    set times {}
    set values {}
    for {set i 0} {$i * 0.1e-9 <= $end + 1e-15} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [apply $values_of $t]
    }
    return [list $times $values]
}

proc settle_of {values_of release first_read {end 500e-9}} {
    lassign [settling $values_of $end] times values
    lassign [quiet $release $first_read $end] spans levels
    return [measure::settle $times $values $release $spans $levels 5e-3 0.2e-3]
}

# time after release at which a start-up v(x) = final - sum of amplitude * exp(-x / tau) comes
# within 5 mV of level, by bisection of the formula
proc crossing {level terms {final 1.1}} {
    set low 0.0
    set high 2e-6
    for {set i 0} {$i < 200} {incr i} {
        set x [expr {($low + $high) / 2}]
        set v $final
        foreach {amplitude tau} $terms { set v [expr {$v - $amplitude * exp(-$x / $tau)}] }
        if {abs($v - $level) > 5e-3} { set low $x } else { set high $x }
    }
    return $high
}

case settle_of_an_exponential {
    # 0 V to release at 50 ns, then 1.2 V (1 - exp(-t / 20 ns)): within 5 mV from 159.61 ns,
    # inside the read of the cycle from 150 ns; the first quiet point after it is 168 ns
    set result [settle_of {t { expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 20e-9))} }} 50e-9 110e-9]
    near [dict get $result settle] 118e-9 1e-12
    near [dict get $result final] 1.2 1e-6
    near [dict get $result tau] 20e-9 2e-9
    same [dict get $result reason] ""
}

case settle_not_halved_by_a_slow_node {
    # time constant 35 ns: within 5 mV from 241.82 ns, in a read; the next quiet point is 248 ns
    set result [settle_of {t { expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 35e-9))} }} 50e-9 110e-9]
    near [dict get $result settle] 198e-9 1e-12
    near [dict get $result tau] 35e-9 3.5e-9
}

case settle_ignores_kicks_between_starts {
    # a 50 mV kick 5 ns after every CLK rise from 200 ns on does not delay the figure
    set result [settle_of {t {
        set v [expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 20e-9))}]
        set phase [expr {fmod($t - 10e-9, 20e-9)}]
        if {$t > 200e-9 && $phase > 5e-9 && $phase < 8e-9} { set v [expr {$v + 0.05}] }
        return $v
    }} 50e-9 110e-9]
    near [dict get $result settle] 118e-9 1e-12
    near [dict get $result final] 1.2 1e-6
}

case settle_resolved_within_a_cycle {
    # the same start-up with the first read accepted at 210 ns: every point before it is quiet,
    # so the figure is the crossing itself, 20 ns ln(240) = 109.61 ns, not a cycle's start
    set result [settle_of {t { expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 20e-9))} }} 50e-9 210e-9]
    near [dict get $result settle] [expr {20e-9 * log(240)}] 0.01e-9
}

case settle_resolved_within_a_quiet_span {
    # time constant 35 ns from a release at 57 ns: 5 mV at 248.82 ns, inside the quiet span of
    # 248 to 250 ns between reads, so 35 ns ln(240) = 191.82 ns, not the span's start (191 ns)
    # (the final value measured lies 0.04 mV under 1.2 V, so the crossing is taken against it)
    set result [settle_of {t { expr {$t < 57e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 57e-9) / 35e-9))} }} 57e-9 110e-9]
    set final [dict get $result final]
    near $final 1.2 0.1e-3
    near [dict get $result settle] [expr {35e-9 * log(1.2 / (1.2 + 5e-3 - $final))}] 0.01e-9
    if {[dict get $result settle] < 191.5e-9} { error "the figure is the span's start" }
}

case settle_from_above {
    # a start-up that overshoots and settles from above: 1.2 + 0.4 exp(-t / 20 ns) - 1.6
    # exp(-t / 4 ns) is within 5 mV from 20 ns ln(80) = 87.64 ns
    set result [settle_of {t {
        set x [expr {$t - 50e-9}]
        expr {$x < 0 ? 0.0 : 1.2 + 0.4 * exp(-$x / 20e-9) - 1.6 * exp(-$x / 4e-9)}
    }} 50e-9 210e-9]
    near [dict get $result settle] [expr {20e-9 * log(80)}] 0.01e-9
    near [dict get $result final] 1.2 1e-6
}

# a fast start-up with a slow tail of 30 mV at 150 ns, as VB at sf_1v62_85 before the bias
# change (1.09988 V at 470 ns, 1.10114 V at 650 ns)
set slow_tail {t {
    set x [expr {$t - 51e-9}]
    expr {$x < 0 ? 0.0 : 1.1 - 1.07 * exp(-$x / 15e-9) - 0.03 * exp(-$x / 150e-9)}
}}

case tail_of_150_ns_in_the_bench_run {
    # the bench's run ends 599 ns after release: under five time constants, and the last quarter
    # still drifts (about 0.46 mV), so no figure
    set result [settle_of $slow_tail 51e-9 210e-9 650e-9]
    same [dict get $result settle] ""
    near [dict get $result tau] 150e-9 15e-9
    near [dict get $result drift] 0.46e-3 0.05e-3
    if {![string match "*drifts*five tail time constants*" [dict get $result reason]]} { error "reason: [dict get $result reason]" }
}

case tail_of_150_ns_in_a_long_run {
    # 1449 ns after release: flat, and the figure is the first quiet point after the 5 mV
    # crossing of the measured final value, about 268 ns after release (319 ns), in a read: 328 ns
    set result [settle_of $slow_tail 51e-9 210e-9 1500e-9]
    same [dict get $result reason] ""
    near [dict get $result final] 1.1 0.05e-3
    near [dict get $result tau] 150e-9 15e-9
    set cross [crossing [expr {[dict get $result final]}] {1.07 15e-9 0.03 150e-9}]
    if {$cross < 258e-9 || $cross > 277e-9} { error "the crossing at [expr {$cross * 1e9}] ns is not in the read before 328 ns" }
    near [dict get $result settle] 277e-9 1e-12
}

case tail_seen_though_flat {
    # a tail of 5 mV at 150 ns moves the last quarter by under 0.2 mV, but the run is too short
    # for it
    set result [settle_of {t {
        set x [expr {$t - 51e-9}]
        expr {$x < 0 ? 0.0 : 1.1 - 1.07 * exp(-$x / 15e-9) - 0.005 * exp(-$x / 150e-9)}
    }} 51e-9 210e-9 650e-9]
    same [dict get $result settle] ""
    if {abs([dict get $result drift]) > 0.2e-3} { error "drift [dict get $result drift]" }
    if {![string match "the run lasts*five tail time constants*" [dict get $result reason]]} { error "reason: [dict get $result reason]" }
}

case settle_still_drifting_at_the_end {
    # a 60 ns start-up of 1.2 V whose run ends 600 ns after release: ten time constants, but the
    # last quarter still moves by 0.27 mV, so no figure
    set result [settle_of {t { expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 60e-9))} }} 50e-9 110e-9 650e-9]
    same [dict get $result settle] ""
    near [dict get $result drift] 0.273e-3 0.01e-3
    near [dict get $result tau] 60e-9 6e-9
    if {![string match "the node still drifts*" [dict get $result reason]] || [string match "*five tail*" [dict get $result reason]]} {
        error "reason: [dict get $result reason]"
    }
}

case settle_flat_within_the_limit {
    # the same start-up run 50 ns longer moves by 0.14 mV in its last quarter: 5 mV from the final
    # value at 377.4 ns, in a read, so the quiet point at 388 ns
    set result [settle_of {t { expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 60e-9))} }} 50e-9 110e-9 700e-9]
    near [dict get $result drift] 0.140e-3 0.01e-3
    same [dict get $result reason] ""
    near [dict get $result settle] 338e-9 1e-12
}

case settle_from_above_still_drifting {
    # an overshoot of 1.2 V at 60 ns that falls back to 1.2 V: the last quarter still falls by
    # 0.27 mV, so no figure
    set result [settle_of {t {
        set x [expr {$t - 50e-9}]
        expr {$x < 0 ? 0.0 : 1.2 + 1.2 * exp(-$x / 60e-9) - 2.4 * exp(-$x / 4e-9)}
    }} 50e-9 110e-9 650e-9]
    same [dict get $result settle] ""
    near [dict get $result drift] -0.273e-3 0.01e-3
    if {![string match "the node still drifts*" [dict get $result reason]]} { error "reason: [dict get $result reason]" }
}

case settle_with_scattered_levels {
    # a 15 ns start-up whose quiet levels alternate by 0.1 mV cycle by cycle from 150 ns after
    # release, as reads of different words leave them: the scatter is no tail, and the figure is
    # the crossing of 5 mV from the final value, near 15 ns ln(220) = 80.90 ns
    set result [settle_of {t {
        set x [expr {$t - 50e-9}]
        set v [expr {$x < 0 ? 0.0 : 1.1 - 1.1 * exp(-$x / 15e-9)}]
        if {$x > 150e-9 && int(floor(($t - 10e-9) / 20e-9)) % 2} { set v [expr {$v + 0.1e-3}] }
        return $v
    }} 50e-9 210e-9]
    same [dict get $result reason] ""
    same [dict get $result tau] ""
    set final [dict get $result final]
    near $final 1.10005 0.01e-3
    near [dict get $result settle] [expr {15e-9 * log(1.1 / (1.1 + 5e-3 - $final))}] 0.01e-9
}

case tail_lost_in_scatter {
    # a 35 mV tail at 40 ns under levels that alternate by 0.2 mV: the tail's step of 0.3 mV
    # between the second and third quarters is seen, the next is lost in the scatter, so the tail
    # may be as slow as twice the scatter allows (about 210 ns) and the run is too short for it
    set result [settle_of {t {
        set x [expr {$t - 51e-9}]
        set v [expr {$x < 0 ? 0.0 : 1.1 - 1.07 * exp(-$x / 15e-9) - 0.035 * exp(-$x / 40e-9)}]
        if {$x > 0 && int(floor(($t - 10e-9) / 20e-9)) % 2} { set v [expr {$v + 0.2e-3}] }
        return $v
    }} 51e-9 210e-9 650e-9]
    same [dict get $result settle] ""
    near [dict get $result tau] 213e-9 10e-9
    if {![string match "the run lasts*five tail time constants*" [dict get $result reason]]} { error "reason: [dict get $result reason]" }
}

case settle_of_a_node_that_stays_up {
    # VB never left its final level: no start-up to show, so no figure
    set result [settle_of {t { expr {1.2} }} 50e-9 110e-9]
    same [dict get $result settle] ""
    same [dict get $result tau] ""
    if {![string match "*not below half*" [dict get $result reason]]} { error "reason: [dict get $result reason]" }
}

case settle_of_a_node_still_moving {
    # a ramp that never settles: no figure, the tail not decaying within the run
    set result [settle_of {t { expr {$t < 50e-9 ? 0.0 : 0.8 + 1e6 * $t} }} 50e-9 110e-9]
    same [dict get $result settle] ""
    set tau [dict get $result tau]
    if {$tau ne "Inf" && $tau < 1e-5} { error "tail $tau" }
    if {![string match "the node still drifts*five tail time constants*" [dict get $result reason]]} { error "reason: [dict get $result reason]" }
}

case settle_without_samples_fails {
    lassign [settling {t { expr {1.2} }}] times values
    lassign [quiet 450e-9 470e-9 500e-9] spans levels
    fails { measure::settle $times $values 450e-9 $spans $levels 5e-3 0.2e-3 } "*too few for a mean"
}

case wake_bench_without_waveforms_fails {
    set folder [file join $::scratch wake_empty]
    file delete -force $folder
    file mkdir $folder
    fails { bench::wake $folder } "no waveform file*"
}

case wake_bench_garbled_waveforms_fail {
    set folder [file join $::scratch wake_garbled]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder wake.dat] w]
    puts $channel " time v(vio) v(pd) v(xmacro.xcol0.vb)\n 0 1.8 1.8 0\n 1e-9 1.8 1.8 0.1x"
    close $channel
    fails { bench::wake $folder } "*not a number: 0.1x"
}

proc valid_wave {flips0 flips1} {
    set signals [dict create v(vio) {{0 1.8}} v(q0) [logic 0 $flips0] v(q1) [logic 0 $flips1]]
    return [synthetic 100e-9 10e-12 $signals]
}

case valid_is_the_latest_edge {
    # read at 50 ns: Q0 at 53 ns, Q1 at 54.5 ns
    near [measure::valid_after [valid_wave {53e-9} {54.5e-9}] 50e-9 10e-9 2] 54.525e-9 0.01e-9
}

case valid_latest_in_either_order {
    near [measure::valid_after [valid_wave {54.5e-9} {53e-9}] 50e-9 10e-9 2] 54.525e-9 0.01e-9
}

case valid_counts_a_glitch_end {
    # Q0 rises at 53 ns, falls at 56 ns, rises at 57 ns: valid from the last edge
    near [measure::valid_after [valid_wave {53e-9 56e-9 57e-9} {}] 50e-9 10e-9 2] 57.025e-9 0.01e-9
}

case valid_without_edges_is_the_rise {
    # no edge within 10 ns of the rise; the edge at 65 ns belongs to the next cycle
    near [measure::valid_after [valid_wave {65e-9} {}] 50e-9 10e-9 2] 50e-9 1e-15
}

case valid_missing_q_fails {
    fails { measure::valid_after [valid_wave {53e-9} {}] 50e-9 10e-9 3 } "no vector v(q2)*"
}

# the wake figure: release to Q valid in the first read accepted, with no wrong read
case wake_time_from_release {
    # release at 20 ns, RDY rises at 45 ns, the read at 50 ns drives Q at 53 ns: 33 ns, not the
    # sample time (40 ns) nor the rise (30 ns)
    lassign [wake_wave 45e-9 {53e-9 73e-9 93e-9 113e-9}] wave expectation
    set result [measure::wake $wave $expectation 20e-9 10e-9 1]
    near [dict get $result time] 33.025e-9 0.01e-9
    same [dict get $result wrong] 0
}

case wake_time_none_with_a_wrong_read {
    lassign [wake_wave 45e-9 {53e-9}] wave expectation
    set result [measure::wake $wave $expectation 20e-9 10e-9 1]
    same [dict get $result time] ""
    same [dict get $result wrong] 2
}

case wake_without_accepted_read_fails {
    lassign [wake_wave 135e-9 {}] wave expectation
    fails { measure::wake $wave $expectation 20e-9 10e-9 1 } "no read accepted*"
}
