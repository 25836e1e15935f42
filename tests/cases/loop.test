# phase margin of a loop gain given as gain in dB and phase in degrees

# a0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), poles in Hz
proc loop_wave {a0 poles} {
    set frequency {}
    set gain {}
    set phase {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e3 * pow(10, $i / 40.0)}]
        set magnitude $a0
        set angle 0.0
        foreach p $poles {
            set magnitude [expr {$magnitude / hypot(1, $f / $p)}]
            set angle [expr {$angle - atan($f / $p) * 180 / acos(-1)}]
        }
        # wrapped into (-180, 180], as ngspice's ph() gives it
        while {$angle <= -180} { set angle [expr {$angle + 360}] }
        lappend frequency $f
        lappend gain [expr {20 * log10($magnitude)}]
        lappend phase $angle
    }
    return [dict create frequency $frequency gain_db $gain phase_deg $phase]
}

proc two_pole_margin {a0 p1 p2} {
    # unity where a0 / (|1 + jf/p1| |1 + jf/p2|) = 1, by bisection
    set low $p1
    set high [expr {$a0 * $p1 * 10}]
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set m [expr {$a0 / hypot(1, $f / $p1) / hypot(1, $f / $p2)}]
        if {$m > 1} { set low $f } else { set high $f }
    }
    return [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
}

case margin_of_two_poles {
    set result [measure::phase_margin [loop_wave 1000 {1e6 300e6}]]
    near [dict get $result pm] [two_pole_margin 1000 1e6 300e6] 0.5
}

case margin_of_a_lower_second_pole {
    set result [measure::phase_margin [loop_wave 1000 {1e6 100e6}]]
    near [dict get $result pm] [two_pole_margin 1000 1e6 100e6] 0.5
}

case wrapped_phase_gives_negative_margin {
    # three poles together: the phase passes -180 before unity and wraps to positive values
    set result [measure::phase_margin [loop_wave 1000 {10e6 10e6 10e6}]]
    if {[dict get $result pm] >= 0} { error "margin [dict get $result pm] of an unstable loop" }
}

case no_gain_fails {
    fails { measure::phase_margin [loop_wave 0.5 {1e6}] } "loop gain at low frequency*"
}
