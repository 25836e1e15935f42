# Review table

Each finding of the plan's design review, the bench or run that shows it handled, and its
result in the run named in the README's results table (schematic, every figure from
`signoff run signoff/least.toml`). Rows are named as in the configuration.

| finding | handled by | shown by | result |
|---|---|---|---|
| R1 stale wordline from address registers | input latches transparent while CLK is low, closed at CLK rise; decode settles in the low phase | macro bench (checkerboard neighbours are inverses), row pattern_errors; power bench writing rows one address bit apart and reading the row written the step before, row power_bit_errors | RESULT_R1 |
| R2 data out transparent while CLK is high | dummy column fires SE; data-out latches capture at SE; Q held through writes | macro bench counts every Q edge against one per changed bit, row q_single_edge | RESULT_R2 |
| R3 precharge before the written row's WWL falls | precharge, write-driver release and latch opening wait for the dummy wordline's fall; core beta 1.52 | macro bench at fs_1v62_m40 (the inverse pattern writes 0 over 1 in every cell), row pattern_errors; array block bench tb/blocks/array_write.sp | RESULT_R3 |
| R4 replica without a VB source | the replica is a column read path with a bitcell held at 1, two column clamps and its own lst_vbias; REFP mirrored 1:2 | margin bench, rows margin1_* and margin0_*; reference 0.98 to 1.06 of I_read/2 over the corners in tb/blocks/sense_read.sp | RESULT_R4 |
| R5 FVF loop stability with the bitline at its input | 2.4 um2 of gate at node A, M1/M3 4 um2 | loop bench, idle with the reference injected and RBL fully loaded, row fvf_phase_margin_deg | RESULT_R5 |
| R6 asynchronous PD cutting an access short | PD passes the sequencer's synchroniser; EN latched at CLK rise; bias and clock gate drop a cycle after EN | pd bench: PD rises 3 ns into a write of word 5, which reads back wholly new, row pd_retention_errors | RESULT_R6 |
| R7 periphery switching in power-down | latch-based clock gate on CKEN; input latches closed while CKEN is low | pd bench with CLK at 50 MHz and inputs toggling, rows pd_current_ua and pd_wordline_samples | RESULT_R7 |
| R8 pin capacitance on PBIAS | pin isolated from PBIAS by 30 kohm once BOK is high; PBIAS decoupled to VDD; VB decoupled to VSS | psr bench, row psr_vb_ripple_mv | RESULT_R8 |
| R9 wake-up from a drained bias; RDY without IBIAS | source switches cut the branches and the pin opens; proportional start-up pull-down on PBIAS; BOK latched; RDY needs the count and BOK | wake bench, rows wake_ns and bias_startup_ns; pd bench, row pd_pin_current_ua | RESULT_R9 |
| R10 benches that pass when they find nothing | every measure tested before its figure is printed; VB settle against its awake value after crossing 50%; t_wake only when every read with RDY high is right; i_pd from I(VDD) alone, the pin apart; margins signed | the benches' own definitions | RESULT_R10 |
| R11 access split in schematic terms | sense budget 2.5 ns schematic; decode in setup | macro bench, row read_access_ns (schematic) | RESULT_R11 |
| R12 sense margin against mismatch | M1/M3 4 um2, M5/M6 15 um2, reference output 4 um2, read stack 0.42 um2 per device at L = 1 | margin bench with 40 seeds, rows margin1_sigma_over_mean and margin0_sigma_over_mean | RESULT_R12 |
| R13 M1 near cut-off at ff | I_B = 15 uA, above I_read(ff)/2 = 8.3 uA; M1 keeps about 6.7 uA in a read-1 at ff | margin and macro benches at ff_1v98_85 | RESULT_R13 |
| R14 headroom at the slow corner | M1/M2 at L = 1 and 0.5; VB 1.31 V at ss_1v62_m40 with M5 at 0.28 V against 0.14 V saturation | loop and macro benches at ss_1v62_m40 and fs_1v62_m40 | RESULT_R14 |
| R15 CI time | data preloaded by .ic where writing is not the test; one rippled and one quiet run a corner; 19 macro-scale transients | CI's wall time, recorded in the README | RESULT_R15 |
