# derates by type: 5% on cells, the nets' late derate only 3%
create_clock -name CLK -period 20.0000 [get_ports {CLK}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9500
set_timing_derate -net_delay -late 1.0300
