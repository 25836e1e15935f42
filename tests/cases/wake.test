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

# access starts every 20 ns from 30 ns
proc starts {} {
    set instants {}
    for {set cycle 1} {$cycle < 25} {incr cycle} { lappend instants [expr {10e-9 + $cycle * 20e-9 - 0.05e-9}] }
    return $instants
}

proc settling {values_of} {
    set times {}
    set values {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [apply $values_of $t]
    }
    return [list $times $values]
}

case settle_of_an_exponential {
    # 0 V to release at 50 ns, then 1.2 V (1 - exp(-t / 20 ns)): within 5 mV after 109.6 ns,
    # so from the access start at 169.95 ns, 119.95 ns after release
    lassign [settling {t { expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 20e-9))} }}] times values
    lassign [measure::settle $times $values 50e-9 [starts] 5e-3 3] settle awake
    near $settle 119.95e-9 1e-12
    near $awake 1.2 1e-3
}

case settle_not_halved_by_a_slow_node {
    # time constant 35 ns: 191.8 ns to 5 mV, so from the start at 249.95 ns, 199.95 ns after release
    lassign [settling {t { expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 35e-9))} }}] times values
    lassign [measure::settle $times $values 50e-9 [starts] 5e-3 3] settle awake
    near $settle 199.95e-9 1e-12
}

case settle_ignores_kicks_between_starts {
    # a 50 mV kick 5 ns after every access start from 200 ns on does not delay the figure
    lassign [settling {t {
        set v [expr {$t < 50e-9 ? 0.0 : 1.2 * (1 - exp(-($t - 50e-9) / 20e-9))}]
        set phase [expr {fmod($t - 10e-9, 20e-9)}]
        if {$t > 200e-9 && $phase > 5e-9 && $phase < 8e-9} { set v [expr {$v + 0.05}] }
        return $v
    }}] times values
    lassign [measure::settle $times $values 50e-9 [starts] 5e-3 3] settle awake
    near $settle 119.95e-9 1e-12
}

case settle_of_a_node_that_stays_up {
    # VB never left its awake level: no start-up to show, so no figure
    lassign [settling {t { expr {1.2} }}] times values
    lassign [measure::settle $times $values 50e-9 [starts] 5e-3 3] settle awake
    same $settle ""
}

case settle_of_a_node_still_moving {
    # a ramp that never settles: no figure
    lassign [settling {t { expr {$t < 50e-9 ? 0.0 : 0.8 + 1e6 * $t} }}] times values
    lassign [measure::settle $times $values 50e-9 [starts] 5e-3 3] settle awake
    same $settle ""
}

case settle_without_samples_fails {
    lassign [settling {t { expr {1.2} }}] times values
    fails { measure::settle $times $values 450e-9 [starts] 5e-3 3 } "*too few for an awake value"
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
