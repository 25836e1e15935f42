# late derate alone: the early paths (hold) would be timed without one
create_clock -name CLK -period 20.0000 [get_ports {CLK}]
set_timing_derate -late 1.0500
