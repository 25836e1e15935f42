# signed sense margins from the ramps of added bitline current

# out1 falls when the added current reaches read1 on the way up and rises when it falls below
# it on the way down; out0 the other way round, at read0 (currents in A)
proc margin_wave {read1 read0 {lag 0}} {
    set start 10e-9
    set peak 76.667e-9
    set end 143.333e-9
    set slope 0.3e3
    set signals [dict create v(vio) {{0 1.8}}]
    foreach {name level first} [list v(out1) $read1 1 v(out0) $read0 0] {
        set up [expr {$start + ($level + 6e-6) / $slope + $lag}]
        set down [expr {$end - ($level + 6e-6) / $slope + $lag}]
        dict set signals $name [logic $first [list $up $down]]
    }
    return [synthetic 150e-9 20e-12 $signals]
}

case margins_known {
    set result [measure::margin [margin_wave 3e-6 5e-6] 10e-9 76.667e-9 143.333e-9 -6e-6 0.3e3]
    near [dict get $result read1] 3e-6 0.02e-6
    near [dict get $result read0] 5e-6 0.02e-6
}

case margins_keep_their_sign {
    set result [measure::margin [margin_wave -2e-6 -1e-6] 10e-9 76.667e-9 143.333e-9 -6e-6 0.3e3]
    near [dict get $result read1] -2e-6 0.02e-6
    near [dict get $result read0] -1e-6 0.02e-6
}

case comparator_lag_cancels {
    set result [measure::margin [margin_wave 3e-6 5e-6 2e-9] 10e-9 76.667e-9 143.333e-9 -6e-6 0.3e3]
    near [dict get $result read1] 3e-6 0.02e-6
}

case no_flip_fails {
    set wave [synthetic 150e-9 20e-12 [dict create v(vio) {{0 1.8}} v(out1) {{0 1.8}} v(out0) {{0 0}}]]
    fails { measure::margin $wave 10e-9 76.667e-9 143.333e-9 -6e-6 0.3e3 } "no decision flip*"
}

case supply_from_a_named_vector {
    # the margin deck writes its supply as v(vdd): the threshold comes from it, not from v(vio)
    set wave [margin_wave 3e-6 5e-6]
    dict set wave v(vdd) [dict get $wave v(vio)]
    dict unset wave v(vio)
    set result [measure::margin $wave 10e-9 76.667e-9 143.333e-9 -6e-6 0.3e3 v(vdd)]
    near [dict get $result read1] 3e-6 0.02e-6
    near [dict get $result read0] 5e-6 0.02e-6
}

case supply_missing_fails {
    set wave [margin_wave 3e-6 5e-6]
    fails { measure::margin $wave 10e-9 76.667e-9 143.333e-9 -6e-6 0.3e3 v(vdd) } "no vector v(vdd)*"
}

case margins_not_doubled_in_either_order {
    # read-1 and read-0 swapped in size: each keeps its own value
    set result [measure::margin [margin_wave 5e-6 2e-6] 10e-9 76.667e-9 143.333e-9 -6e-6 0.3e3]
    near [dict get $result read1] 5e-6 0.02e-6
    near [dict get $result read0] 2e-6 0.02e-6
}
