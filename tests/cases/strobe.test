# least time from a read-1 decision to the strobe

proc strobe_wave {decisions strobe_delay} {
    set file $::scratch/strobe.exp
    write_expectation $file 20.0 10.0 {{R 1 0 3} {R 2 1 3}}
    set signals [dict create v(vio) {{0 1.8}}]
    set strobe {}
    foreach rise {30e-9 50e-9} { lappend strobe [expr {$rise + $strobe_delay}] [expr {$rise + 10e-9}] }
    dict set signals v(xmacro.se) [logic 0 $strobe]
    set bit 0
    foreach delays $decisions {
        set flips {}
        foreach rise {30e-9 50e-9} delay $delays { lappend flips [expr {$rise + $delay}] [expr {$rise + 10e-9}] }
        dict set signals v(xmacro.out$bit) [logic 0 $flips]
        incr bit
    }
    return [list [synthetic 80e-9 10e-12 $signals] [measure::expected $file]]
}

case slack_is_the_least {
    lassign [strobe_wave {{3e-9 3e-9} {4.2e-9 3.5e-9}} 5e-9] wave expectation
    near [measure::strobe_slack $wave $expectation 2] 0.8e-9 0.01e-9
}

case slack_least_in_either_order {
    lassign [strobe_wave {{4.2e-9 3e-9} {3e-9 3.5e-9}} 5e-9] wave expectation
    near [measure::strobe_slack $wave $expectation 2] 0.8e-9 0.01e-9
}

case decision_after_strobe_is_negative {
    lassign [strobe_wave {{3e-9 6e-9} {3e-9 3e-9}} 5e-9] wave expectation
    near [measure::strobe_slack $wave $expectation 2] -1.0e-9 0.01e-9
}

case no_strobe_is_minus_twenty {
    lassign [strobe_wave {{3e-9 3e-9} {3e-9 3e-9}} 12e-9] wave expectation
    near [measure::strobe_slack $wave $expectation 2] -20e-9 1e-12
}
