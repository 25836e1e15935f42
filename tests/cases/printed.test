# the figures that a bench printed, as the datasheet's plots and the ripple sweep read them back

proc printed_log {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

case printed_figures {
    set log [printed_log printed.log "model tt_1v80_27: 12 runs\naccess_rise_ns = 6.2647\naccess_fall_ns = 6.2403\nnote: access_ns = 7 later\n t_bias_ns = 77.1\naccess_error_pct = 1.99\n"]
    set figures [measure::printed $log]
    same [dict size $figures] 3
    near [dict get $figures access_rise_ns] 6.2647 1e-9
    near [dict get $figures access_fall_ns] 6.2403 1e-9
    near [dict get $figures access_error_pct] 1.99 1e-9
}

case printed_last_of_a_repeated_name {
    set figures [measure::printed [printed_log repeated.log "vb_pp_mv = 9.15\nvb_pp_mv = 12.5\n"]]
    near [dict get $figures vb_pp_mv] 12.5 1e-9
}

case printed_missing_log {
    fails { measure::printed [file join $::scratch no_such.log] } "no log *"
}
