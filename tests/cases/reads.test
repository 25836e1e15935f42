# reads against the expectation: bit errors, access time, late and extra Q edges

# three reads of one bit at cycles 1, 2 and 3 (rises at 30, 50 and 70 ns), words 0, 1, 0
proc one_bit_reads {delays {extra {}}} {
    set file $::scratch/reads.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0} {R 2 1 1} {R 3 2 0}}
    set flips {}
    foreach rise {50e-9 70e-9} delay $delays { lappend flips [expr {$rise + $delay}] }
    set signals [dict create v(vio) {{0 1.8}} v(q0) [logic 0 [concat $flips $extra]]]
    return [list [synthetic 100e-9 10e-12 $signals] [measure::expected $file]]
}

case access_is_the_later_edge {
    lassign [one_bit_reads {3e-9 4.5e-9}] wave expectation
    set result [measure::reads $wave $expectation 1]
    near [dict get $result access] 4.525e-9 0.01e-9
    same [dict get $result bit_errors] 0
    same [dict get $result q_extra_edges] 0
}

case access_worst_in_either_order {
    lassign [one_bit_reads {4.5e-9 3e-9}] wave expectation
    near [dict get [measure::reads $wave $expectation 1] access] 4.525e-9 0.01e-9
}

case access_not_halved_or_doubled {
    lassign [one_bit_reads {2e-9 2e-9}] wave expectation
    near [dict get [measure::reads $wave $expectation 1] access] 2.025e-9 0.01e-9
}

case edge_after_next_rise_is_missing {
    lassign [one_bit_reads {3e-9 21e-9}] wave expectation
    set result [measure::reads $wave $expectation 1]
    same [dict get $result edges_missing] 1
    if {[dict get $result bit_errors] < 1} { error "late edge not counted as an error" }
}

case swapped_edge_is_an_error {
    # Q falls where it must rise: every read reads the inverse
    set file $::scratch/swapped.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0} {R 2 1 1} {R 3 2 0}}
    set signals [dict create v(vio) {{0 1.8}} v(q0) [logic 1 {53e-9 73e-9}]]
    set result [measure::reads [synthetic 100e-9 10e-12 $signals] [measure::expected $file] 1]
    same [dict get $result bit_errors] 3
}

case glitch_between_reads_is_extra {
    lassign [one_bit_reads {3e-9 3e-9} {60e-9 61e-9}] wave expectation
    same [dict get [measure::reads $wave $expectation 1] q_extra_edges] 2
}

case writes_are_not_read {
    set file $::scratch/write.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0} {W 2 1 1} {R 3 2 0}}
    set signals [dict create v(vio) {{0 1.8}} v(q0) {{0 0}}]
    set result [measure::reads [synthetic 100e-9 10e-12 $signals] [measure::expected $file] 1]
    same [dict get $result bit_errors] 0
    same [dict get $result access] 0.0
}

case missing_q_vector_fails {
    set file $::scratch/reads.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0}}
    set wave [synthetic 100e-9 10e-12 [dict create v(vio) {{0 1.8}} v(q0) {{0 0}}]]
    fails { measure::reads $wave [measure::expected $file] 2 } "no vector v(q1)*"
}

case missing_supply_reference_fails {
    set file $::scratch/reads.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0}}
    set wave [synthetic 100e-9 10e-12 [dict create v(q0) {{0 0}}]]
    fails { measure::reads $wave [measure::expected $file] 1 } "no vector v(vio)*"
}

# reads of words 1, 0 and 1 at cycles 1, 3 and 4 (rises at 30, 70 and 90 ns); Q0 rises at 33 ns,
# is cleared at 55 ns (power-down) and rises again at 93 ns
proc cleared_reads {q0_flips cleared} {
    set file $::scratch/cleared.exp
    write_expectation $file 20.0 10.0 {{R 1 0 1} {R 3 1 0} {R 4 0 1}}
    set wave [synthetic 120e-9 10e-12 [dict create v(vio) {{0 1.8}} v(q0) [logic 0 $q0_flips]]]
    return [measure::reads $wave [measure::expected $file] 1 $cleared]
}

case cleared_q_is_not_a_missing_edge {
    # after the clear the read of 0 at cycle 3 needs no edge, the read of 1 at cycle 4 one
    set result [cleared_reads {33e-9 55e-9 93e-9} {55e-9}]
    same [dict get $result bit_errors] 0
    same [dict get $result edges_missing] 0
    same [dict get $result q_extra_edges] 0
    near [dict get $result access] 3.025e-9 0.01e-9
}

case clear_not_given_shows_a_missing_edge {
    # the same waveform judged as if Q held 1 to cycle 3: its fall is missing
    same [dict get [cleared_reads {33e-9 55e-9 93e-9} {}] edges_missing] 1
}

case q_not_cleared_is_an_error {
    # Q stays high through the clear: the read of 0 at cycle 3 is wrong, and the read of 1 at
    # cycle 4 has no edge of its own
    set result [cleared_reads {33e-9} {55e-9}]
    same [dict get $result bit_errors] 2
    same [dict get $result edges_missing] 1
}
