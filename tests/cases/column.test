# one drawn column: read delays of a 1 after idle and after a 0, and the read of 0

# word 0 read at 150 and 190 ns; the output rises first_delay and second_delay after its
# wordline, falls release after the first read's wordline falls, and flips at any extra time
proc column_wave {first_delay second_delay release {extra {}}} {
    set out [concat [list [expr {150e-9 + $first_delay}] [expr {160e-9 + $release}]] \
        [list [expr {190e-9 + $second_delay}]] $extra]
    set signals [dict create v(vdd) {{0 1.8}} v(rwl0) [logic 0 {150e-9 160e-9 190e-9 200e-9}] \
        v(rwl1) [logic 0 {170e-9 180e-9}] v(out) [logic 0 $out]]
    return [synthetic 210e-9 10e-12 $signals]
}

case column_read1_is_the_later_read {
    set result [measure::column [column_wave 4e-9 2.5e-9 6e-9]]
    near [dict get $result read1] 4e-9 0.01e-9
    near [dict get $result idle] 4e-9 0.01e-9
    near [dict get $result again] 2.5e-9 0.01e-9
    near [dict get $result release] 6e-9 0.01e-9
    near [dict get $result read0_high] 0.0 1e-6
}

case column_read1_worst_in_either_order {
    near [dict get [measure::column [column_wave 2.5e-9 4e-9 6e-9]] read1] 4e-9 0.01e-9
}

case column_read0_reading_1_fails {
    fails { measure::column [column_wave 3e-9 3e-9 6e-9 {174e-9 176e-9}] } "the read of 0 gives*"
}

case column_output_that_never_rises_again_fails {
    fails { measure::column [column_wave 3e-9 30e-9 6e-9] } "no target rise*"
}

case column_missing_output_fails {
    set wave [dict remove [column_wave 3e-9 3e-9 6e-9] v(out)]
    fails { measure::column $wave } "no vector v(out)*"
}

case column_missing_file_fails {
    fails { bench::column $::scratch/no_such_run } "no waveform file*"
}
