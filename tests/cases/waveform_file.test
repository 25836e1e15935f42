# reading wrdata files

case file_reads_columns {
    set wave [wave::load tests/cases/ramp.dat]
    same [llength [wave::column $wave time]] 5
    near [wave::at [wave::column $wave time] [wave::column $wave v(a)] 1.5e-9] 0.75 1e-9
}

case file_missing_fails {
    fails { wave::load tests/cases/no_such_file.dat } "no waveform file*"
}

case file_garbled_number_fails {
    fails { wave::load tests/cases/garbled_number.dat } "*not a number*"
}

case file_short_row_fails {
    fails { wave::load tests/cases/short_row.dat } "*fields, header has*"
}

case file_without_header_fails {
    fails { wave::load tests/cases/no_header.dat } "no header of names*"
}

case vector_missing_fails {
    set wave [wave::load tests/cases/ramp.dat]
    fails { wave::column $wave v(b) } "no vector v(b)*"
}

case sample_outside_run_fails {
    set wave [wave::load tests/cases/ramp.dat]
    fails { wave::at [wave::column $wave time] [wave::column $wave v(a)] 5e-9 } "time * outside*"
}

case expectation_garbled_fails {
    fails { measure::expected tests/cases/garbled.exp } "*unreadable line*"
}

case expectation_missing_fails {
    fails { measure::expected tests/cases/no_such.exp } "no expectation file*"
}
