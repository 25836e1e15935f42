# current drawn from a supply through its source: power-down current, sign and window

proc supply_wave {corners} {
    return [synthetic 2e-6 1e-9 [dict create v(vio) {{0 1.8}} i(vsupply) $corners]]
}

case drawn_current_of_a_step {
    # the source carries -1 uA, then -3 uA from 1 us: 2 uA drawn on average over 0.5 to 1.5 us
    set wave [supply_wave {{0 -1e-6} {1e-6 -1e-6} {1.001e-6 -3e-6}}]
    near [measure::drawn $wave i(vsupply) 0.5e-6 1.5e-6] 1.999e-6 0.002e-6
}

case drawn_current_not_doubled {
    # 0.2 uA throughout: 0.2, not 0.4 or 0.1
    set wave [supply_wave {{0 -0.2e-6}}]
    near [measure::drawn $wave i(vsupply) 0.5e-6 1.5e-6] 0.2e-6 1e-12
}

case drawn_current_spike_outside_window {
    # a 1 mA spike at 0.2 us, before the window, adds nothing
    set wave [supply_wave {{0 -0.5e-6} {0.2e-6 -0.5e-6} {0.201e-6 -1e-3} {0.202e-6 -0.5e-6}}]
    near [measure::drawn $wave i(vsupply) 0.5e-6 1.5e-6] 0.5e-6 1e-12
}

case current_returned_to_supply_fails {
    # the swapped sign: the supply takes current back
    set wave [supply_wave {{0 0.5e-6}}]
    fails { measure::drawn $wave i(vsupply) 0.5e-6 1.5e-6 } "no current drawn*"
}

case drawn_current_missing_vector_fails {
    set wave [supply_wave {{0 -0.5e-6}}]
    fails { measure::drawn $wave i(vlogic) 0.5e-6 1.5e-6 } "no vector i(vlogic)*"
}

case drawn_current_window_past_run_fails {
    set wave [supply_wave {{0 -0.5e-6}}]
    fails { measure::drawn $wave i(vsupply) 1.5e-6 2.5e-6 } "time * outside*"
}

case vb_peak_to_peak_either_order {
    # a 6 mV dip before a 4 mV rise, and the same mirrored: 10 mV both ways; a 50 mV kick after
    # the window is left out
    foreach first {-6e-3 4e-3} second {4e-3 -6e-3} {
        set corners [list {0 1.1} {10e-9 1.1} [list 11e-9 [expr {1.1 + $first}]] {12e-9 1.1} \
            [list 20e-9 1.1] [list 21e-9 [expr {1.1 + $second}]] {22e-9 1.1} {40e-9 1.1} {41e-9 1.15} {42e-9 1.1}]
        set wave [synthetic 50e-9 0.1e-9 [dict create v(vb) $corners]]
        set times [wave::column $wave time]
        set vb [wave::column $wave v(vb)]
        near [expr {[wave::extreme $times $vb 5e-9 30e-9 max] - [wave::extreme $times $vb 5e-9 30e-9 min]}] 10e-3 1e-6
    }
}
