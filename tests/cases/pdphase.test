# power-down entry phases: PD rises after the CLK rise before each

# CLK rises at 10 + 20 c ns; PD high for 30 ns from each event, events 100 ns apart from 110 ns
proc phase_wave {phases {falls_only 0}} {
    set flips {}
    set event 0
    foreach phase $phases {
        set rise [expr {110e-9 + $event * 100e-9 + $phase * 1e-9}]
        lappend flips $rise [expr {$rise + 30e-9}]
        incr event
    }
    set clock {}
    for {set cycle 0} {$cycle < 50} {incr cycle} {
        lappend clock [expr {10e-9 + $cycle * 20e-9}] [expr {20e-9 + $cycle * 20e-9}]
    }
    set start [expr {$falls_only ? 1 : 0}]
    return [synthetic 1000e-9 0.05e-9 [dict create v(vio) {{0 1.8}} v(clk) [logic 0 $clock] \
        v(pd) [logic $start $flips]]]
}

case phases_of_each_rise {
    lassign [measure::pd_phases [phase_wave {0.5 3 18}] 60e-9 3 20e-9] rises phases
    same [llength $rises] 3
    foreach phase $phases expected {0.5 3 18} { near $phase [expr {$expected * 1e-9}] 0.03e-9 }
}

case phases_in_any_order {
    lassign [measure::pd_phases [phase_wave {13 0.5 8}] 60e-9 3 20e-9] rises phases
    foreach phase $phases expected {13 0.5 8} { near $phase [expr {$expected * 1e-9}] 0.03e-9 }
}

case phase_is_not_from_the_falling_clock {
    # 12 ns after a rise is 2 ns after the fall: the phase is 12, not 2
    lassign [measure::pd_phases [phase_wave {12}] 60e-9 1 20e-9] rises phases
    near [lindex $phases 0] 12e-9 0.03e-9
}

case pd_falls_are_not_rises {
    # PD starts high, so each event is a fall then a rise 30 ns later
    lassign [measure::pd_phases [phase_wave {0.5 3} 1] 60e-9 2 20e-9] rises phases
    near [lindex $rises 0] 140.5e-9 0.03e-9
    near [lindex $phases 0] 10.5e-9 0.03e-9
}

case a_missing_rise_fails {
    fails { measure::pd_phases [phase_wave {0.5 3}] 60e-9 3 20e-9 } "2 PD rises, not 3"
}

case repeated_phases_fail {
    fails { measure::pd_phases [phase_wave {3 3 5}] 60e-9 3 20e-9 } "PD phases not distinct*"
}

case missing_clock_fails {
    set wave [synthetic 200e-9 0.1e-9 [dict create v(vio) {{0 1.8}} v(pd) [logic 0 {110e-9}]]]
    fails { measure::pd_phases $wave 60e-9 1 20e-9 } "no vector v(clk)*"
}
