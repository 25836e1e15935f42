# timing constraints of the power-mode sequencer lst_seq inside the LEAST macro
# (units: ns and pF, as in sky130_fd_sc_hd)

# the macro's clock, 50 MHz; uncertainty for the jitter and skew of CLK where it enters the block
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# on-chip variation: 5% on cell and net delays, early and late, in every stage of the flow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads inside the macro: the pins are driven by kit buffers; CKEN drives the
# control block's clock gate and the 16 data-out stages, the other outputs one gate each
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [get_ports CKEN]
set_load 0.01 [get_ports {BIAS_EN EN RDY}]

# outputs: launched at the falling edge of CLK on purpose (see rtl/lst_seq.sv), taken by the
# control block's latches, which are open while CLK is low and close at the rise. They must
# settle 2 ns ahead of the rise (latch setup and the wire across the macro) and stay until
# 1 ns after it (the hold that the macro states for its own inputs).
set outputs [get_ports {BIAS_EN CKEN EN RDY}]
set_output_delay -max 2.0 -clock CLK $outputs
set_output_delay -min -1.0 -clock CLK $outputs

# inputs: none is synchronous to CLK. PD (from outside the macro) and BOK (the bias-good flag)
# each enter a two-stage synchroniser; RST_N is the power-on reset, asserted and released at any
# phase. A release near an edge is safe: at the first edge after it every register's D equals
# its reset value (state OFF holds while pd_sync[1] is still 1), except the synchronisers' first
# stages, which are there to take metastability. The input delay of 0 only ties each port to
# CLK; the exceptions below replace its checks.
set async_inputs [get_ports {PD BOK RST_N}]
set_input_delay 0.0 -clock CLK $async_inputs
# asynchronous inputs keep a bound: 4 ns from the port to any register (synchroniser input,
# reset pins) and to BIAS_EN, where the 2 ns output budget above leaves 2 ns inside the block
set_max_delay 4.0 -ignore_clock_latency -from $async_inputs
# no hold or removal check from an asynchronous input
set_false_path -hold -from $async_inputs
