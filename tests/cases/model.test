# the model bench: access by polarity, model against transistors, the read path's parameters and
# the bias settling

# reads at 30, 50, 70 and 90 ns (cycles 1 to 4) of 0 and 1 in turn on one bit; CLK's 50 % point
# lies 25 ps after each nominal rise; Q's edges as given
proc access_wave {ready_at q_flips} {
    set file $::scratch/model.exp
    write_expectation $file 20.0 10.0 {{R 1 0 0} {R 2 1 1} {R 3 0 0} {R 4 1 1}}
    set clock {}
    for {set cycle 0} {$cycle < 6} {incr cycle} {
        lappend clock [expr {10e-9 + $cycle * 20e-9}] [expr {20e-9 + $cycle * 20e-9}]
    }
    set signals [dict create v(vio) {{0 1.8}} v(clk) [logic 0 $clock] v(rdy) [logic 0 [list $ready_at]] \
                     v(q0) [logic 0 $q_flips]]
    return [list [synthetic 120e-9 10e-12 $signals] [measure::expected $file]]
}

case polarity_access_known {
    # Q rises 5 ns and falls 3 ns after each rise: 5 ns up, 3 ns down, each edge's 50 % point
    # 25 ps after its start, as the clock's
    lassign [access_wave 5e-9 {55e-9 73e-9 95e-9}] wave expectation
    set result [measure::polarity_access $wave $expectation 1]
    near [dict get $result rise] 5e-9 2e-12
    near [dict get $result fall] 3e-9 2e-12
    same [dict get $result rises] 2
    same [dict get $result falls] 1
}

case polarity_access_worst_of_each {
    # rises 5 then 7 ns after their clock: the worse, 7 ns, is kept whichever comes first
    lassign [access_wave 5e-9 {55e-9 73e-9 97e-9}] wave expectation
    near [dict get [measure::polarity_access $wave $expectation 1] rise] 7e-9 2e-12
    lassign [access_wave 5e-9 {57e-9 73e-9 95e-9}] wave expectation
    near [dict get [measure::polarity_access $wave $expectation 1] rise] 7e-9 2e-12
}

case polarity_access_first_accepted_read_unjudged {
    # RDY rises at 45 ns: the read at 30 ns is refused and the one at 50 ns has no accepted read
    # before it, so only the fall at 70 ns and the rise at 90 ns are timed
    lassign [access_wave 45e-9 {55e-9 73e-9 95e-9}] wave expectation
    set result [measure::polarity_access $wave $expectation 1]
    same [dict get $result rises] 1
    same [dict get $result falls] 1
}

case polarity_access_wrong_read_fails {
    lassign [access_wave 5e-9 {55e-9}] wave expectation
    fails {measure::polarity_access $wave $expectation 1} "*wrong*"
}

case polarity_access_unknown_level_fails {
    # Q parked at half the supply after 60 ns, as an unknown bit would be written
    lassign [access_wave 5e-9 {55e-9}] wave expectation
    set times [dict get $wave time]
    set values {}
    foreach t $times v [dict get $wave v(q0)] { lappend values [expr {$t > 60e-9 ? 0.9 : $v}] }
    dict set wave v(q0) $values
    fails {measure::polarity_access $wave $expectation 1} "*no logic level*"
}

case polarity_access_missing_vector_fails {
    lassign [access_wave 5e-9 {55e-9 73e-9 95e-9}] wave expectation
    dict unset wave v(rdy)
    fails {measure::polarity_access $wave $expectation 1} "no vector v(rdy)*"
}

case access_error_known {
    set transistors [dict create rise 6e-9 fall 5e-9]
    # the model 3 % fast on rise and 8 % slow on fall: the worse is 8 %
    near [measure::access_error [dict create rise 5.82e-9 fall 5.4e-9] $transistors] 8.0 1e-9
    # a factor of 2
    near [measure::access_error [dict create rise 12e-9 fall 10e-9] $transistors] 100.0 1e-9
    # polarities swapped: 1/6 and 1/5 off, 20 %
    near [measure::access_error [dict create rise 5e-9 fall 6e-9] $transistors] 20.0 1e-9
    # the worse is taken in either order
    near [measure::access_error [dict create rise 6.6e-9 fall 5.1e-9] $transistors] 10.0 1e-9
    near [measure::access_error [dict create rise 6.06e-9 fall 5.5e-9] $transistors] 10.0 1e-9
}

case access_error_missing_fails {
    set transistors [dict create rise 6e-9 fall 5e-9]
    fails {measure::access_error [dict create rise 6e-9 fall ""] $transistors} "no fall access from the model"
    fails {measure::access_error [dict create rise 6e-9 fall 5e-9] [dict create rise garbled fall 5e-9]} \
        "no rise access from the transistors"
    fails {measure::access_error [dict create rise 6e-9 fall 5e-9] [dict create rise 0 fall 5e-9]} "*not positive"
}

# the one-column read path: a read of 1 at 50 ns and of 0 at 70 ns
proc path_wave {out_flips {strobe_delay 4e-9} {dummy_at 53e-9}} {
    set signals [dict create v(vio) {{0 1.8}} \
        v(clk) [logic 0 {50e-9 60e-9 70e-9 80e-9}] \
        v(xslice.rwl0) [logic 0 {50.5e-9 60.5e-9}] \
        v(xslice.rwl1) [logic 0 {70.6e-9 80.5e-9}] \
        v(xslice.out0) [logic 0 $out_flips] \
        v(xslice.xtiming.dout) [logic 0 [list $dummy_at 60.5e-9]] \
        v(xslice.se) [logic 0 [list [expr {50e-9 + $strobe_delay}] 60e-9 [expr {70e-9 + $strobe_delay}] 80e-9]] \
        v(q0) [logic 0 [list [expr {50.3e-9 + $strobe_delay}] [expr {70.2e-9 + $strobe_delay}]]]]
    return [synthetic 95e-9 10e-12 $signals]
}

case read_parameters_known {
    set result [measure::read_parameters [path_wave {53e-9 60.5e-9}]]
    near [dict get $result t_wl] 0.5e-9 2e-12
    near [dict get $result t_sense] 2.5e-9 2e-12
    near [dict get $result t_strobe] 1.0e-9 2e-12
    near [dict get $result t_q_rise] 0.3e-9 2e-12
    near [dict get $result t_q_fall] 0.2e-9 2e-12
}

case read_parameters_strobe_from_dummy {
    # the data column decides 1 ns after the dummy: its sense delay grows, the strobe margin,
    # counted from the dummy's decision, does not
    set result [measure::read_parameters [path_wave {54e-9 60.5e-9}]]
    near [dict get $result t_sense] 3.5e-9 2e-12
    near [dict get $result t_strobe] 1.0e-9 2e-12
    # the dummy deciding 1 ns after SE: a strobe margin of -1 ns, kept negative
    set result [measure::read_parameters [path_wave {53e-9 60.5e-9} 4e-9 55e-9]]
    near [dict get $result t_strobe] -1.0e-9 2e-12
}

case read_parameters_no_decision {
    # OUT never rises: the sense delay stays empty
    set result [measure::read_parameters [path_wave {}]]
    same [llength [dict get $result t_sense]] 0
    near [dict get $result t_strobe] 1.0e-9 2e-12
    near [dict get $result t_wl] 0.5e-9 2e-12
}

case bias_settling_known {
    set signals [dict create v(vio) {{0 1.8}} v(be) [logic 0 {20e-9}] v(bok) [logic 0 {97e-9}]]
    near [measure::bias_settling [synthetic 200e-9 100e-12 $signals]] 77e-9 2e-12
}

case bias_settling_no_bok_fails {
    set signals [dict create v(vio) {{0 1.8}} v(be) [logic 0 {20e-9}] v(bok) [logic 1 {10e-9}]]
    fails {measure::bias_settling [synthetic 200e-9 100e-12 $signals]} "BOK never rises"
}
