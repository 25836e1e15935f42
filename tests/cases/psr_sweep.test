# the psr bench's ripple parameters and the sweep's table (tools/psr_sweep.tcl)

# ngspice evaluates the deck's ripple source beside the specification's ripple typed out
# (pulse({vdd} {vdd+0.1} 0.3n 0.2n 0.2n 4.8n 10n), 100 mV at 100 MHz with 200 ps edges from
# power-on); each value and the quiet run's level must be the same to the last bit
proc psr_source_difference {vdd overrides} {
    set channel [open tb/psr.sp r]
    set deck [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^(?:\.param ripple|\.csparam|vsupply ).*$} $deck]
    if {[llength $lines] != 3} { error "expected the ripple .param, .csparam and vsupply lines in tb/psr.sp, found [llength $lines]" }
    set folder [file join $::scratch psr_source]
    file mkdir $folder
    set out [open [file join $folder source.sp] w]
    puts $out "psr ripple source against the literal one"
    puts $out "vliteral literal 0 pulse({vdd} {vdd+0.1} 0.3n 0.2n 0.2n 4.8n 10n)"
    puts $out [join $lines \n]
    puts $out "rliteral literal 0 1k\nrsource vdd_source 0 1k"
    puts $out ".control\nop\nlet d = @vliteral\[pulse\] - @vsupply\[pulse\]\nlet q = ($vdd + 0.05) - ($vdd + ripple_amp / 2)"
    puts $out "echo difference \$&d \$&q\n.endc"
    # as signoff appends them: the corner's supply, then any --at parameters
    puts $out ".param vdd=$vdd\n$overrides\n.end"
    close $out
    set text [exec ngspice -b [file join $folder source.sp] 2>@1]
    if {![regexp -line {^difference (.*)$} $text -> numbers] || [llength $numbers] != 8} { error "ngspice printed no eight differences: $text" }
    return $numbers
}

case psr_default_source_unchanged {
    foreach vdd {1.8 1.62 1.98} {
        foreach value [psr_source_difference $vdd ""] {
            if {$value != 0} { error "at vdd $vdd the default source differs: [psr_source_difference $vdd {}]" }
        }
    }
}

case psr_parameters_reach_the_source {
    # 200 mV at 500 MHz: the high level and the width move, so the differences are not all zero
    lassign [psr_source_difference 1.8 ".param ripple_amp=0.2 ripple_period=2e-09"] v1 v2 delay rise fall width period quiet
    near $v2 -0.1 1e-12
    near $width 4e-9 1e-18
    near $period 8e-9 1e-18
    near $quiet -0.05 1e-12
}

# a sweep folder as signoff leaves it: spec/psr/RUN/ with run.sp and post.log
proc sweep_run {top name amp period post} {
    set folder [file join $top spec psr $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel ".param ripple_amp=0.1 ripple_period=10n ripple_edge=0.2n\n.param vdd=1.8\n.param ripple_amp=$amp\n.param ripple_period=$period"
    close $channel
    if {$post ne ""} {
        set channel [open [file join $folder post.log] w]
        puts $channel $post
        close $channel
    }
}

case psr_sweep_table {
    set top [file join $::scratch psr_sweep]
    file delete -force $top
    sweep_run $top tt_1v80_27_ripple_amp_0.1_ripple_period_1e-08 0.1 1e-08 \
        "bit_errors = 0\nvb_pp_mv = 7.5\nt_ripple_ns = 5.2\nt_quiet_ns = 5.0\naccess_slowdown_pct = 4.0"
    sweep_run $top ss_1v62_m40_ripple_amp_0.2_ripple_period_2e-09 0.2 2e-09 \
        "bit_errors = 3\nvb_pp_mv = 14.0\nt_ripple_ns = 8.0\nt_quiet_ns = 6.0\naccess_slowdown_pct = 33.3"
    sweep_run $top tt_1v80_27_ripple_amp_0.1_ripple_period_1e-06 0.1 1e-06 ""
    set text [exec tclsh tools/psr_sweep.tcl $top]
    set rows [lrange [split [string trim $text] \n] 2 end]
    same [llength $rows] 3
    if {![string match {| tt_1v80_27 | 1 | 100 | run failed: no figures in post.log*} [lindex $rows 0]]} { error "row 1: [lindex $rows 0]" }
    same [lindex $rows 1] "| tt_1v80_27 | 100 | 100 | 0 | 7.50 | 4.00 | 5.200 | 5.000 | within |"
    same [lindex $rows 2] "| ss_1v62_m40 | 500 | 200 | 3 | 14.00 | 33.30 | 8.000 | 6.000 | misses: 3 bit errors; VB over 10 mV; access over 15 % slower |"
}

case psr_sweep_no_runs_fails {
    set top [file join $::scratch psr_sweep_empty]
    file mkdir $top
    fails { exec tclsh tools/psr_sweep.tcl $top } {*no run of the psr bench*}
}

case psr_sweep_row_without_vb {
    # a 1 MHz point: the reads and access are measured, VB's window is refused with its reason
    set top [file join $::scratch psr_sweep_novb]
    file delete -force $top
    sweep_run $top ss_1v62_m40_ripple_amp_0.1_ripple_period_1e-06 0.1 1e-06 \
        "bit_errors = 0\nt_ripple_ns = 6.2\nt_quiet_ns = 6.5\naccess_slowdown_pct = -4.6\nmeasure psr: the supply swings 1.2 mV from 251.08 to 435.00 ns: no ripple period there"
    set rows [lrange [split [string trim [exec tclsh tools/psr_sweep.tcl $top]] \n] 2 end]
    same [llength $rows] 1
    same [lindex $rows 0] "| ss_1v62_m40 | 1 | 100 | 0 | none: the supply swings 1.2 mV from 251.08 to 435.00 ns: no ripple period there | -4.60 | 6.200 | 6.500 | misses: no VB figure |"
}
