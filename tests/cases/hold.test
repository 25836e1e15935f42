# hold: the latest input change taken, the first refused after it, and changes taken at the hold

# one rise at 30 ns; d0 to d3 change at 0.1 to 0.4 ns, a0 at the 1 ns hold; the latches take
# a change made before close (ns after the rise); a0_taken forces a0's new value through
proc hold_wave {close {a0_taken 0}} {
    set file $::scratch/hold.exp
    set channel [open $file w]
    puts $channel "hold 1.0\nrise 30.0"
    foreach pin {d0 d1 d2 d3 a0} { puts $channel "change $pin 1" }
    close $channel
    set signals [dict create v(vio) {{0 1.8}} v(clk) [logic 0 {30e-9}]]
    foreach pin {d0 d1 d2 d3 a0} offset {0.1 0.2 0.3 0.4 1.0} latched {dl0 dl1 dl2 dl3 al0} {
        set t [expr {30e-9 + $offset * 1e-9}]
        dict set signals v($pin) [logic 0 [list $t]]
        if {$offset < $close || ($pin eq "a0" && $a0_taken)} {
            dict set signals v($latched) [logic 0 [list [expr {$t + 0.2e-9}]]]
        } else {
            dict set signals v($latched) {{0 0}}
        }
    }
    return [list [synthetic 45e-9 5e-12 $signals] $file]
}

case hold_taken_and_refused {
    lassign [hold_wave 0.25] wave file
    set result [measure::hold $wave $file]
    near [dict get $result latest] 0.2e-9 0.03e-9
    near [dict get $result refused] 0.3e-9 0.03e-9
    same [dict get $result violations] 0
}

case hold_change_taken_at_the_hold {
    lassign [hold_wave 0.25 1] wave file
    same [dict get [measure::hold $wave $file] violations] 1
}

case hold_sweep_not_bracketing_fails {
    lassign [hold_wave 2.0] wave file
    fails { measure::hold $wave $file } "*do not bracket*"
}
