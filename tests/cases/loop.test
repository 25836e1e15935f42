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

case margin_not_doubled_or_halved {
    # a0 = 1000, poles at 1 MHz and 1 GHz: unity where x^4 + x^2 = 1 (x = f / 1 GHz), 786 MHz,
    # margin 90 - atan(0.786) = 51.8 degrees
    set result [measure::phase_margin [loop_wave 1000 {1e6 1e9}]]
    near [dict get $result pm] [two_pole_margin 1000 1e6 1e9] 0.5
    near [dict get $result pm] 51.8 0.5
}

case swapped_sign_fails {
    # the return ratio negated: its phase starts at 180 degrees, a positive-feedback loop
    set wave [loop_wave 1000 {1e6 300e6}]
    set flipped {}
    foreach p [dict get $wave phase_deg] { lappend flipped [expr {$p > 0 ? $p - 180 : $p + 180}] }
    dict set wave phase_deg $flipped
    fails { measure::phase_margin $wave } "*not a negative-feedback loop"
}

# a loop's gain and phase written as wrdata writes them, for the bench's own file reading
proc write_loop {file wave} {
    set channel [open $file w]
    puts $channel " frequency gain_db phase_deg"
    foreach f [dict get $wave frequency] g [dict get $wave gain_db] p [dict get $wave phase_deg] {
        puts $channel " $f $g $p"
    }
    close $channel
}

proc loop_results {first second} {
    set results {}
    foreach state {read1 read0} poles [list $first $second] {
        dict set results $state [measure::phase_margin [loop_wave 1000 $poles]]
    }
    return $results
}

case worst_state_read0 {
    set results [loop_results {1e6 300e6} {1e6 100e6}]
    same [measure::worst_margin $results] read0
}

case worst_state_read1 {
    set results [loop_results {1e6 100e6} {1e6 300e6}]
    same [measure::worst_margin $results] read1
}

case bench_prints_the_lower_margin {
    set folder $::scratch/loop_lower
    file mkdir $folder
    write_loop $folder/loop_read1.dat [loop_wave 1000 {1e6 300e6}]
    write_loop $folder/loop_read0.dat [loop_wave 1000 {1e6 100e6}]
    set output [exec tclsh tb/measure.tcl loop $folder]
    if {![regexp {fvf_pm_deg = (\S+)} $output -> pm]} { error "no fvf_pm_deg in: $output" }
    near $pm [two_pole_margin 1000 1e6 100e6] 0.5
}

case bench_missing_state_fails {
    set folder $::scratch/loop_missing
    file delete -force $folder
    file mkdir $folder
    write_loop $folder/loop_read1.dat [loop_wave 1000 {1e6 300e6}]
    fails { bench::loop $folder } "no waveform file*loop_read0.dat"
}

case bench_garbled_state_fails {
    set folder $::scratch/loop_garbled
    file mkdir $folder
    write_loop $folder/loop_read1.dat [loop_wave 1000 {1e6 300e6}]
    set channel [open $folder/loop_read0.dat w]
    puts $channel " frequency gain_db phase_deg"
    puts $channel " 1e3 60.0 -0.5"
    puts $channel " 1e4 59.O -3.0"
    close $channel
    fails { bench::loop $folder } "*not a number*"
}
