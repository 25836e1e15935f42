# averages, extremes, edges and point counts over windows

case average_of_a_step {
    # -1 uA, then -3 uA from 2 us: mean over 1 to 3 us is -2 uA, not a sum or a half
    set times {0 1e-6 2e-6 2.001e-6 4e-6}
    set values {-1e-6 -1e-6 -1e-6 -3e-6 -3e-6}
    near [wave::average $times $values 1e-6 3e-6] -1.9995e-6 1e-10
}

case average_outside_run_fails {
    fails { wave::average {0 1e-6} {1 1} 0.5e-6 2e-6 } "time * outside*"
}

case peak_to_peak {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 1e-10}]
        lappend values [expr {1.2 + 0.004 * sin($i * 0.0628)}]
    }
    set pp [expr {[wave::extreme $times $values 0 1e-7 max] - [wave::extreme $times $values 0 1e-7 min]}]
    near $pp 0.008 0.0002
}

case edges_and_points {
    set times {0 1 2 3 4 5 6 7}
    set values {0 1.8 1.8 0 0 1.8 0 0}
    same [wave::edges $times $values 0.9 0 7] 4
    same [wave::edges $times $values 0.9 1.5 7] 3
    same [wave::edges $times $values 0.9 3.5 7] 2
    same [wave::points_high $times $values 0.9 0 7] 3
}
