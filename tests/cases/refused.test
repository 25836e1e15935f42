# accesses as the macro met them, refused accesses (X, Z) and reads from a cold start
# cycle c rises at 10 + 20 c ns: 1 at 30, 2 at 50, 3 at 70, 4 at 90, 5 at 110, 6 at 130, 7 at 150

# two bits; RDY high at cycles 1, 2, 6 and 7, low at 3 to 5; the clock gate closed over cycle 5
# word 1 at address 0 and word 2 at address 1 from the start; Q holds 1 after the read of cycle 2
proc refused_wave {q0 q1 {ready_flips {60e-9 120e-9}} {extra {}}} {
    set file $::scratch/refused.exp
    write_expectation $file 20.0 10.0 [concat {{W 1 0 1} {R 2 0 1} {X 3 0 1} {Z 4 1 2} {X 5 1 2}
        {R 6 0 1} {R 7 1 2}} $extra]
    set signals [dict create v(vio) {{0 1.8}} v(rdy) [logic 1 $ready_flips] \
        v(xmacro.cken) [logic 1 {100e-9 120e-9}] v(q0) [logic 0 $q0] v(q1) [logic 0 $q1]]
    return [list [synthetic 180e-9 10e-12 $signals] [measure::expected $file]]
}

case refused_clean {
    # Q0 rises with the read of cycle 2 and holds until the read of cycle 7, as Q1 rises
    lassign [refused_wave {53e-9 153e-9} {153e-9}] wave expectation
    set records [measure::accesses $wave $expectation 10e-9 2]
    same [llength $records] 7
    same [dict get [lindex $records 1] got] 1
    same [dict get [lindex $records 6] got] 2
    set result [measure::refused $records 2]
    same [dict get $result taken] 0
    same [dict get $result changed_bits] 0
    same [dict get $result q_edges] 0
    same [dict get $result open_cycles] 2
}

case refused_read_moves_q {
    # a glitch of Q1 in the refused read of cycle 4 (gate open): two edges, not one or four
    lassign [refused_wave {53e-9 153e-9} {93e-9 96e-9 153e-9}] wave expectation
    same [dict get [measure::refused [measure::accesses $wave $expectation 10e-9 2] 2] q_edges] 2
}

case refused_edges_after_gate_closes_not_counted {
    # Q0 falls in cycle 4 after the gate closes at 100 ns (the clear of power-down), and in the
    # closed cycle 5; Q0 rises again with the read of cycle 6 and falls with that of cycle 7
    lassign [refused_wave {53e-9 104e-9 115e-9 118e-9 133e-9 153e-9} {153e-9}] wave expectation
    set result [measure::refused [measure::accesses $wave $expectation 10e-9 2] 2]
    same [dict get $result q_edges] 0
    same [dict get $result changed_bits] 0
}

case refused_write_lands {
    # the refused write of cycle 5 lands on address 1 as word 1: its read at cycle 7 finds both
    # bits changed
    lassign [refused_wave {53e-9} {}] wave expectation
    set result [measure::refused [measure::accesses $wave $expectation 10e-9 2] 2]
    same [dict get $result changed_bits] 2
}

case refused_access_met_ready {
    # RDY rises again at 80 ns: the refused read of cycle 4 and write of cycle 5 meet RDY high
    lassign [refused_wave {53e-9 153e-9} {153e-9} {60e-9 80e-9}] wave expectation
    set result [measure::refused [measure::accesses $wave $expectation 10e-9 2] 2]
    same [dict get $result taken] 2
    same [dict get $result open_cycles] 1
}

case refused_write_never_read_fails {
    lassign [refused_wave {53e-9} {153e-9} {60e-9 120e-9} {{X 8 2 0}}] wave expectation
    fails { measure::refused [measure::accesses $wave $expectation 10e-9 2] 2 } "refused writes to 2 never read back"
}

case refused_missing_gate_fails {
    set file $::scratch/refused.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0}}
    set wave [synthetic 60e-9 10e-12 [dict create v(vio) {{0 1.8}} v(rdy) {{0 1.8}} v(q0) {{0 0}}]]
    fails { measure::accesses $wave [measure::expected $file] 10e-9 1 } "no vector v(xmacro.cken)*"
}

# cold start: RDY rises at 65 ns; word 0 written at cycles 1 (refused) and 3, read at 2, 4, 6
proc cold_wave {q0 q1} {
    set file $::scratch/cold.exp
    write_expectation $file 20.0 10.0 {{W 1 0 1} {R 2 0 1} {W 3 0 2} {R 4 0 2} {W 5 1 3} {R 6 1 3}
        {R 7 2 -1}}
    set signals [dict create v(vio) {{0 0} {20e-9 1.8}} v(rdy) [logic 0 {65e-9}] \
        v(xmacro.cken) [logic 0 {45e-9}] v(q0) [logic 0 $q0] v(q1) [logic 0 $q1]]
    return [list [synthetic 180e-9 10e-12 $signals] [measure::expected $file]]
}

case cold_reads_right {
    # Q: 2 from cycle 4, then 3 from cycle 6; the refused read of cycle 2 and the unwritten word
    # read at cycle 7 are not judged
    lassign [cold_wave {133e-9} {93e-9}] wave expectation
    set result [measure::cold_reads [measure::accesses $wave $expectation 10e-9 2] 2]
    same [dict get $result judged] 2
    same [dict get $result bit_errors] 0
    same [dict get $result wrong] 0
    same [dict get $result refused] 2
}

case cold_reads_wrong {
    # Q stays 0: the read of cycle 4 misses one bit and that of cycle 6 two
    lassign [cold_wave {} {}] wave expectation
    set result [measure::cold_reads [measure::accesses $wave $expectation 10e-9 2] 2]
    same [dict get $result bit_errors] 3
    same [dict get $result wrong] 2
}

case cold_reads_refused_write_not_taken {
    # Q shows 1 at cycle 4, the word of the refused write of cycle 1: wrong in both bits
    lassign [cold_wave {93e-9} {133e-9}] wave expectation
    set result [measure::cold_reads [measure::accesses $wave $expectation 10e-9 2] 2]
    same [dict get $result bit_errors] 2
    same [dict get $result wrong] 1
}

case accepted_access_edges_not_counted {
    # the read of cycle 2 (RDY high, gate open) moves Q0 at 53 ns; its record carries no edge,
    # since only cycles with RDY low and the gate open are watched
    lassign [refused_wave {53e-9 153e-9} {153e-9}] wave expectation
    set records [measure::accesses $wave $expectation 10e-9 2]
    same [dict get [lindex $records 1] edges] 0
    set total 0
    foreach record $records { incr total [dict get $record edges] }
    same $total 0
}

case cold_read_after_refused_write_not_judged {
    # word 1 is written only at cycle 5, refused (RDY high from 65 ns to 100 ns only): its read at
    # cycle 6 (RDY high again from 120 ns) knows nothing of it and is not judged
    set file $::scratch/cold_refused.exp
    write_expectation $file 20.0 10.0 {{W 3 0 2} {R 4 0 2} {W 5 1 3} {R 6 1 3}}
    set signals [dict create v(vio) {{0 1.8}} v(rdy) [logic 0 {65e-9 100e-9 120e-9}] \
        v(xmacro.cken) {{0 1.8}} v(q0) {{0 0}} v(q1) [logic 0 {93e-9}]]
    set wave [synthetic 180e-9 10e-12 $signals]
    set result [measure::cold_reads [measure::accesses $wave [measure::expected $file] 10e-9 2] 2]
    same [dict get $result judged] 1
    same [dict get $result bit_errors] 0
}
