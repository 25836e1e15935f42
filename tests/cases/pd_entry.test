# power-down entry: the word in flight wholly old or wholly new, other words exact, RDY against
# the ops; cycle c rises at 10 + 20 c ns

# two bits; word 1 at address 0 and 2 at address 1 before the run; the write of 2 to address 0
# at cycle 1 (rise 30 ns) is in flight as PD rises at 38 ns; RDY high up to 80 ns (cycles 1 to 3),
# low at cycle 4, high again from 100 ns (cycles 5 to 7)
proc entry_wave {q0 q1 {ops {}}} {
    set file $::scratch/entry.exp
    set accesses {{P -1 0 1} {P -1 1 2} {W 1 0 2} {R 2 0 2} {R 3 1 2} {Z 4 1 2} {R 5 0 2} {R 6 1 2}}
    foreach {index op} $ops { lset accesses $index 0 $op }
    write_expectation $file 20.0 10.0 $accesses
    set signals [dict create v(vio) {{0 1.8}} v(rdy) [logic 1 {80e-9 100e-9}] \
        v(xmacro.cken) {{0 1.8}} v(q0) [logic 0 $q0] v(q1) [logic 0 $q1]]
    set expectation [measure::expected $file]
    set records [measure::accesses [synthetic 180e-9 10e-12 $signals] $expectation 10e-9 2]
    return [measure::pd_entry $records $expectation {38e-9} 2]
}

case entry_word_wholly_new {
    # reads give 2, 2, 2, 2
    set result [entry_wave {} {53e-9}]
    same [dict get $result in_flight] 1
    same [dict get $result partial] 0
    same [dict get $result bit_errors] 0
    same [dict get $result sequence] 0
}

case entry_word_wholly_old {
    # the in-flight write did not land: address 0 reads 1 at cycles 2 and 5
    set result [entry_wave {53e-9 73e-9 113e-9 133e-9} {73e-9 113e-9 133e-9}]
    same [dict get $result partial] 0
    same [dict get $result bit_errors] 0
}

case entry_word_partial {
    # address 0 reads 3 at cycle 2 (one bit old, one new), 2 at cycle 5
    set result [entry_wave {53e-9 73e-9} {53e-9}]
    same [dict get $result partial] 1
    same [dict get $result bit_errors] 0
}

case entry_other_word_wrong {
    # address 1 reads 1 at cycle 3 (both bits wrong) and 2 at cycle 6
    set result [entry_wave {73e-9 93e-9} {53e-9 73e-9 93e-9}]
    same [dict get $result bit_errors] 2
    same [dict get $result partial] 0
}

case entry_sequence_errors {
    # cycle 4 marked a read where RDY is low, cycle 5 a refused read where RDY is high
    set result [entry_wave {} {53e-9} {5 R 6 Z}]
    same [dict get $result sequence] 2
}

case entry_no_write_in_flight_fails {
    set file $::scratch/entry.exp
    write_expectation $file 20.0 10.0 {{P -1 0 1} {R 1 0 1} {R 2 0 1}}
    set signals [dict create v(vio) {{0 1.8}} v(rdy) {{0 1.8}} v(xmacro.cken) {{0 1.8}} v(q0) {{0 1.8}}]
    set expectation [measure::expected $file]
    set records [measure::accesses [synthetic 80e-9 10e-12 $signals] $expectation 10e-9 1]
    fails { measure::pd_entry $records $expectation {38e-9} 1 } "no write in flight*"
}

case entry_in_a_read_cycle_fails {
    # PD rises at 58 ns, in the read of cycle 2: the write of cycle 1 is no longer in flight
    set file $::scratch/entry.exp
    write_expectation $file 20.0 10.0 {{P -1 0 1} {W 1 0 2} {R 2 0 2} {R 3 0 2}}
    set signals [dict create v(vio) {{0 1.8}} v(rdy) {{0 1.8}} v(xmacro.cken) {{0 1.8}} \
        v(q0) {{0 0}} v(q1) [logic 0 {53e-9}]]
    set expectation [measure::expected $file]
    set records [measure::accesses [synthetic 100e-9 10e-12 $signals] $expectation 10e-9 2]
    fails { measure::pd_entry $records $expectation {58e-9} 2 } "no write in flight*"
}
