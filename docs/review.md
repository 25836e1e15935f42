# Review table

Each finding of the plan's design review, the bench or run that shows it handled, and its
result in the run named in the README's results table (schematic, every figure from
`signoff run signoff/least.toml`). Rows are named as in the configuration.

| finding | handled by | shown by | result |
|---|---|---|---|
| R1 stale wordline from address registers | input latches transparent while CLK is low, closed at CLK rise; decode settles in the low phase | macro bench (checkerboard neighbours are inverses), row pattern_errors; power bench writing rows one address bit apart and reading the row written the step before, row power_bit_errors | met: 0 bit errors at every corner in the macro bench, 0 in the power bench at tt |
| R2 data out transparent while CLK is high | dummy column fires SE; data-out latches capture at SE; Q held through writes | macro bench counts every Q edge against one per changed bit, row q_single_edge | met: no extra Q edge at any corner |
| R3 precharge before the written row's WWL falls | precharge, write-driver release and latch opening wait for the dummy wordline's fall; core beta 1.52 | macro bench at fs_1v62_m40 (the inverse pattern writes 0 over 1 in every cell), row pattern_errors; array block bench tb/blocks/array_write.sp | met: 0 bit errors at fs_1v62_m40; the array bench keeps a written 0 below 0.25 mV as precharge turns on |
| R4 replica without a VB source | the replica is a column read path with a bitcell held at 1, two column clamps and its own lst_vbias; REFP mirrored 1:2 | margin bench, rows margin1_* and margin0_*; reference 0.98 to 1.06 of I_read/2 over the corners in tb/blocks/sense_read.sp | met: read-1 margin mean 3.47 uA (ss, 85 C) to 7.64 uA (ss, -40 C), read-0 margin 5.86 uA at ff |
| R5 FVF loop stability with the bitline at its input | 2.4 um2 of gate at node A, M1/M3 4 um2 | loop bench, idle with the reference injected and RBL fully loaded, row fvf_phase_margin_deg | met: 66.1 to 72.2 degrees over the five corners |
| R6 asynchronous PD cutting an access short | PD passes the sequencer's synchroniser; EN latched at CLK rise; bias and clock gate drop a cycle after EN | pd bench: PD rises 3 ns into a write of word 5, which reads back wholly new, row pd_retention_errors | shown for one phase only: word 5 reads back wholly new and 0 bit errors at every corner; the other seven phases are not run yet |
| R7 periphery switching in power-down | latch-based clock gate on CKEN; input latches closed while CKEN is low | pd bench with CLK at 50 MHz and inputs toggling, rows pd_current_ua and pd_wordline_samples | met: 0.124 uA at ff_1v98_85 with CLK and inputs running, no wordline clock in power-down |
| R8 pin capacitance on PBIAS | pin isolated from PBIAS by about 4 kohm once BOK is high; PBIAS decoupled to VDD; VB decoupled to VSS | psr bench, row psr_vb_ripple_mv | missed: VB moves 94.6 mV pk-pk at tt and 84.4 mV at ss, mostly with the reads (5.9 and 7.1 mV from ripple alone in tb/blocks/sense_psr.sp); listed as pending |
| R9 wake-up from a drained bias; RDY without IBIAS | source switches cut the branches and the pin opens; proportional start-up pull-down on PBIAS; BOK latched; RDY needs the count and BOK | wake bench, rows wake_ns and bias_startup_ns; pd bench, row pd_pin_current_ua | met: t_wake 169 ns and VB settled 179 ns after release at every corner; pin current 0.0003 uA in power-down. The run with IBIAS absent is not built yet |
| R10 benches that pass when they find nothing | every measure tested before its figure is printed; VB settle against its awake value after crossing 50%; t_wake only when every read with RDY high is right; i_pd from I(VDD) alone, the pin apart; margins signed | the benches' own definitions | the definitions are in the benches; no planted fault on them yet |
| R11 access split in schematic terms | sense budget 2.5 ns schematic; decode in setup | macro bench, row read_access_ns (schematic) | met on the schematic: 2.99 ns (ff) to 4.44 ns (ss); the extracted column is not drawn yet |
| R12 sense margin against mismatch | M1/M3 4 um2, M5/M6 15 um2, reference output 4 um2, read stack 0.42 um2 per device at L = 1 | margin bench with 40 seeds, rows margin1_sigma_over_mean and margin0_sigma_over_mean | met: sigma/mean 0.186 for read-1 at ss, 85 C and 0.106 for read-0 at ff, 40 seeds |
| R13 M1 near cut-off at ff | I_B = 15 uA, above I_read(ff)/2 = 8.3 uA; M1 keeps about 6.7 uA in a read-1 at ff | margin and macro benches at ff_1v98_85 | met: I_B 16.1 uA against I_read/2 of 6.0 uA at ff; 0 bit errors at ff |
| R14 headroom at the slow corner | M1/M2 at L = 1 and 0.5; VB 1.25 V at ss_1v62_m40, M5 with 0.28 V against 0.14 V of saturation before the body tie lowered VB | loop and macro benches at ss_1v62_m40 and fs_1v62_m40 | met: 0 bit errors and 66.1 degrees at ss_1v62_m40, 0 bit errors and 66.6 degrees at fs_1v62_m40 |
| R15 CI time | data preloaded by .ic where writing is not the test; one rippled and one quiet run a corner; 19 macro-scale transients | CI's wall time, recorded in the README | CI took 30.8 minutes (commit 1f77367) on 8 cores with five simulations at a time, against 30 aimed at and 120 allowed |
