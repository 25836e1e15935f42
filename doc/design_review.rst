Design review
=============

One table for every finding: the plan's review (R1 to R15), the plan's second review (four
failing cases, worked through the plan by reading) and the review of the first cut (C1 to C14).
Each finding has its severity, its fix and the bench, row or run that covers it. Figures quoted
here name their run; the README's results table holds the current figure of every row, with its
corner, run and whether it is schematic or extracted.

Severity: high, a wrong read, lost data or a missed limit; medium, a figure without margin or a
bench that could pass without seeing the fault; low, a document.

The plan's review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Finding
     - Severity
     - Fix
     - Covered by (result in the first-cut CI run, commit 1f77367, schematic)
   * - R1 stale wordline from address registers
     - high
     - input latches transparent while CLK is low, closed at CLK rise; decode settles in the low phase
     - macro bench (checkerboard neighbours are inverses), row pattern_errors; power bench writing rows one address bit apart and reading the row written the step before, row power_bit_errors; met: 0 bit errors at every corner in the macro bench, 0 in the power bench at tt. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 0 bit errors at the five corners and 0 in the power bench at tt.
   * - R2 data out transparent while CLK is high
     - high
     - dummy column fires SE; data-out latches capture at SE; Q held through writes
     - macro bench counts every Q edge against one per changed bit, row q_single_edge; met: no extra Q edge at any corner. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): no extra Q edge at the five corners. The model bench compares both polarities with the real-number model (row model_access_error_pct, `signoff sim signoff/least.toml model --corner C -j 1` at each corner, commit a4a7d01, extracted column): 0.49 % (ss) to 2.58 % (ff) on the worse polarity.
   * - R3 precharge before the written row's WWL falls
     - high
     - precharge, write-driver release and latch opening wait for the dummy wordline's fall; core beta 1.52
     - macro bench at fs_1v62_m40 (the inverse pattern writes 0 over 1 in every cell), row pattern_errors; array block bench tb/blocks/array_write.sp; met: 0 bit errors at fs_1v62_m40; the array bench keeps a written 0 below 0.25 mV as precharge turns on. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 0 bit errors at fs_1v62_m40.
   * - R4 replica without a VB source
     - high
     - the replica is a column read path with a bitcell held at 1, two column clamps and its own lst_vbias; REFP mirrored 1:2
     - margin bench, rows margin1_* and margin0_*; reference 0.98 to 1.06 of I_read/2 over the corners in tb/blocks/sense_read.sp; met: read-1 margin mean 3.47 uA (ss, 85 C) to 7.64 uA (ss, -40 C), read-0 margin 5.86 uA at ff. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): read-1 mean 3.14 uA (ss, 85 C) to 7.31 uA (ss, -40 C), read-0 mean 5.42 uA at ff.
   * - R5 FVF loop stability with the bitline at its input
     - high
     - 2.4 um2 of gate at node A, M1/M3 4 um2
     - loop bench, idle with the reference injected and RBL fully loaded, row fvf_phase_margin_deg; met: 66.1 to 72.2 degrees over the five corners. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 65.8 to 72.5 degrees, the lower of both input states (estimated wiring, A6).
   * - R6 asynchronous PD cutting an access short
     - high
     - PD passes the sequencer's synchroniser; EN latched at CLK rise; bias and clock gate drop a cycle after EN
     - pd bench: PD rises 3 ns into a write of word 5, which reads back wholly new, row pd_retention_errors; pdphase bench (two-column copy): PD raised 0.5, 3, 5.5, 8, 10.5, 13, 15.5 and 18 ns after a CLK rise, each during a write, row pd_phase_errors; met: 0 errors at tt, ss and ff (see C9). Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): pd_retention_errors 0 at the five corners, pd_phase_errors 0 at ss_1v62_m40 and ff_1v98_85.
   * - R7 periphery switching in power-down
     - high
     - latch-based clock gate on CKEN; input latches closed while CKEN is low
     - pd bench with CLK at 50 MHz and inputs toggling, rows pd_current_ua and pd_wordline_samples; met: 0.124 uA at ff_1v98_85 with CLK and inputs running, no wordline clock in power-down. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 0.467 uA at ff_1v98_85, no wordline clock at any corner.
   * - R8 pin capacitance on PBIAS
     - high
     - pin isolated from PBIAS by about 4 kohm once BOK is high; PBIAS decoupled to VDD; VB decoupled to VSS
     - psr bench, row psr_vb_ripple_mv; missed: VB moves 94.6 mV pk-pk at tt and 84.4 mV at ss, mostly with the reads (5.9 and 7.1 mV from ripple alone in tb/blocks/sense_psr.sp); listed as pending. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 9.15 mV at tt and 9.48 mV at ss_1v62_m40, met, off the pending list.
   * - R9 wake-up from a drained bias; RDY without IBIAS
     - high
     - source switches cut the branches and the pin opens; proportional start-up pull-down on PBIAS; BOK latched; RDY needs the count and BOK
     - wake bench, rows wake_ns and bias_startup_ns; pd bench, row pd_pin_current_ua; met: t_wake 169 ns and VB settled 179 ns after release at every corner; pin current 0.0003 uA in power-down. With the pin open, the start-up bench's run nopin keeps RDY low through a cold start and a wake-up from power-down, row ibias_absent_rdy_samples (see C2). Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): wake 164.7 to 185.5 ns, met; VB within 5 mV 178.9 to 198.9 ns at four corners and 218.9 ns at sf_1v62_85, missed and pending; pin current at most 0.00032 uA; no RDY with the pin open at the five corners.
   * - R10 benches that pass when they find nothing
     - medium
     - every measure tested before its figure is printed; VB settle against its awake value after crossing 50%; t_wake only when every read with RDY high is right; i_pd from I(VDD) alone, the pin apart; margins signed
     - the benches' own definitions; the definitions are in the benches; no planted fault on them yet
   * - R11 access split in schematic terms
     - high
     - sense budget 2.5 ns schematic; decode in setup
     - macro bench, row read_access_ns (schematic); met on the schematic: 2.99 ns (ff) to 4.44 ns (ss); the extracted column was not drawn then (first cut). Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): read access 5.41 ns (ff) to 6.69 ns (fs_1v62_m40) on the extracted column.
   * - R12 sense margin against mismatch
     - high
     - M1/M3 4 um2, M5/M6 15 um2, reference output 4 um2, read stack 0.42 um2 per device at L = 1
     - margin bench with 40 seeds, rows margin1_sigma_over_mean and margin0_sigma_over_mean; met: sigma/mean 0.186 for read-1 at ss, 85 C and 0.106 for read-0 at ff, 40 seeds. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 0.157 for read-1 at ss, 85 C and 0.077 for read-0 at ff.
   * - R13 M1 near cut-off at ff
     - medium
     - I_B = 15 uA, above I_read(ff)/2 = 8.3 uA; M1 keeps about 6.7 uA in a read-1 at ff
     - margin and macro benches at ff_1v98_85; met: I_B 16.1 uA against I_read/2 of 6.0 uA at ff; 0 bit errors at ff. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 0 bit errors at ff_1v98_85; I_B not printed by that run.
   * - R14 headroom at the slow corner
     - medium
     - M1/M2 at L = 1 and 0.5; VB 1.25 V at ss_1v62_m40, M5 with 0.28 V against 0.14 V of saturation before the body tie lowered VB
     - loop and macro benches at ss_1v62_m40 and fs_1v62_m40; met: 0 bit errors and 66.1 degrees at ss_1v62_m40, 0 bit errors and 66.6 degrees at fs_1v62_m40. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): 0 bit errors at both, loop 65.8 degrees at ss_1v62_m40 and 66.6 at fs_1v62_m40.
   * - R15 CI time
     - medium
     - data preloaded by .ic where writing is not the test; one rippled and one quiet run a corner; 19 macro-scale transients
     - CI's wall time, recorded in the README: 5888 s (98.1 minutes: rows 5582 s, planted faults 289 s) on a clean clone of commit fd739b6, SIGNOFF PASS with all 51 rows met, about 440 simulation-minutes by the run folders (the model bench's own runs not counted) five at a time, of which the macro bench 148, strobe 66, pd 57, start-up 44, wake 43, on a reserved pool of huge pages (7492 s on commit de0ef74 without it); CI on commits d912811, 6f40b9d and de0ef74 did not end within 120 minutes; earlier figures in Design failures: met for 120 on this machine, open for 30

The plan's second review
------------------------

The plan was read a second time against the specification, working concrete cases through it.
Each case that held is kept below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The dummy column fires the sense strobe a fixed delay after its own read-1. A column whose
       net sense current is two sigma low decides later than the dummy plus that delay, so the
       strobe captures the idle value and a stored 1 reads as 0. The macro bench has no
       mismatch and the margin bench is DC, so no row sees it.
     - high
     - The strobe delay is checked against the columns' own decisions: the macro bench prints the
       least slack between every read-1 decision and SE at each corner, and a transient
       mismatch run of a column with the dummy column together is to set the delay.
     - row strobe_slack_ns (macro bench, every corner); the mismatch run was listed as pending. Whole run on commit a504caf (`.ci/run`, extracted column in every macro bench): macro strobe slack at least 0.73 ns, the mismatch run is now row strobe_mismatch_slack_ns (see C5 and A11).
   * - PD rising just after a clock edge reaches the bias and clock enables only at the fifth
       falling edge (two synchroniser stages, one cycle to drain the access in flight, one more
       before the bias drops). A user stopping CLK after three cycles leaves the comparators,
       reference and bias on for the whole power-down.
     - high
     - The pin table requires at least five CLK cycles after PD rises, after which CLK may stop
       low. The park bench stops the clock after exactly five cycles and checks that bias,
       clock enable, every wordline and Q are low, then takes the current.
     - rows park_high_samples and park_settled_current_ua (park bench)
   * - The wake-up figure taken as the first read after which all reads are right forgives
       wrong data returned by reads accepted with RDY high before it.
     - high
     - The wake bench prints t_wake_ns only when every read accepted with RDY high is right,
       from the first on, and prints the count of wrong ones.
     - rows wake_ns and wake_wrong_reads (wake bench)
   * - Comparator and amplifier outputs cut in power-down float, and over a long power-down at
       ff_1v98_85 leakage can take them to mid-rail, where the gates they drive conduct.
     - medium
     - Every cut node that drives a powered gate is clamped to a rail in power-down (amplifier
       output high, comparator output low, VB, PBIAS and REFP defined). The park bench takes the
       current again after 1 ms of power-down, from the settled state.
     - row park_settled_current_ua (park bench)

Architecture change: VB bias
----------------------------

The cascode bias now draws MB1's and MB2's gates from two twin diodes. MB, from its source MS,
drives MB1 (node VG) as before. A second diode MB_2, with its own source MS_2 and triode nfet MR_2,
sized as MB, MS and MR, drives MB2 (node VG2). VM2, the twin of VM, is a second new node. Both sit
inside lst_vbias, and no port changes. A read moves node Y by about 0.6 V and kicks MB2's gate.
With one shared VG the kick reached MB1's gate and VB (finding C1); on VG2 it reaches only VC.

The swing limits of node Y move from lst_fvfcc to lst_vbias and take their gates from the twin
branch, so their gate charge stays off VB. The high limit is a pfet follower from VG2 (w 4, l 0.18)
that holds Y 0.18 to 0.22 V under VC, so MB2 stays saturated in a read-1. The low limit is an nfet
follower from VM2 with its own source switch. M7 (w 4) trips midway between the two limits, so
neither conducts at the decision.

The VG-VB capacitor is removed. VB is decoupled to VSS only, by 96 um2 of gate. M5 and M6 grow to
38 um2, which halves their share of the read-1 margin's spread and holds the PBIAS line to VDD. M8
shrinks to w 1.5 l 0.5 at the same current, so the comparators' Z swing no longer kicks the PBIAS
line. Each lst_vbias draws 2.5 uA more (about 50 uA for the macro's 20 instances). The heavier
PBIAS line needs a stronger start-up pull-down in lst_ibias (w 7 in place of 4.2), or BOK and RDY
come two cycles late at ss.

Points for review: MB_2 matches MB only as devices do, which sets VC and not the comparator's
balance; the limits of Y now depend on the bias branch and not on a rail; the decision point and
both limits at every corner. Covered by the psr bench (row psr_vb_ripple_mv, 7.18 mV at tt and
7.94 mV at ss_1v62_m40 on the schematic, commit fb759e3; see the README for the current run), the
wake bench (t_wake 169 ns at tt, ss, ff and fs, schematic), the margin bench (rows margin1_* and
margin0_*) and the one-column deck tb/blocks/sense_psr.sp.

The review of the first cut
---------------------------

Findings C1 to C14, read from the first cut's netlists, benches and CI figures, with short
one-block runs. The last column names the covering bench, row or run and its result in this
issue's runs (commit and corner given with each figure; "schematic" or "extracted" says which
netlist of the sense column it ran on).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix
     - Covered by, and result
   * - C1 VB follows the reads: node Y rises above VC in a read-1, MB2 drops into triode, VC and
       MB2's gate charge kick VG (shared with MB1), VB follows; 94.6 mV pk-pk in the psr bench
     - high
     - MB2's gate on VG2 from a twin of MB's diode branch (MB drives MB1, its twin MB2); Y's
       limits moved into lst_vbias and gated from the twin branch, the high limit 0.18 to 0.22 V
       under VC so MB2 stays saturated; the VG-VB capacitor removed, 96 um2 on VB to VSS only;
       M8 at the first cut's current in a smaller device; M5 and M6 at 38 um2 hold the PBIAS line
       (section "Architecture change: VB bias"; Design failures, "VB moves with the reads")
     - block deck tb/blocks/sense_psr.sp (VB window over a read-1 and a read-0); psr bench, row
       psr_vb_ripple_mv at tt and ss; block deck 80.6 mV (first cut) to
       3.6 mV at tt and 4.2 mV at ss; psr bench 4.69 mV at tt and 5.64 mV at ss_1v62_m40 on the
       schematic column (commit b0df38b), 7.18 and 7.94 mV after the start-up pull-down was
       widened for the heavier PBIAS line (commit fb759e3); on the extracted column 10.28 mV at
       tt (commit ffadd5f) and 11.60 mV at ss (commit 745576e), mostly the PBIAS line's slow
       settling after the wake-up (Design failures, "VB's slow tail after wake-up"); with VB's
       lane shielded, 9.15 mV at tt and 9.48 mV at ss_1v62_m40 on the extracted column (commit
       76e9674): met, short of the 5 mV design target
   * - C2 a cold start with PD low leaves the bias wrong; the pin table forbade it
     - high
     - traced: with PD low the sequencer held BIAS_EN high from power-on, so the bias input
       never passed through its power-down state; BOK, which holds itself and whose delay node
       is tied to VDD by its capacitor, rose with the supply ramp, so the start-up pull-down
       never ran and RDY rose on the wake count while VB was still 0.13 V. BIAS_EN is now
       awake or (not PD and RST_N): reset holds the bias off and every power-on starts the bias
       as a wake-up does. The pin table's rule on PD at power-on is withdrawn; RST_N must be low
       while the supplies come up
     - start-up bench (tb/startup.sp, two-column copy, every node at 0 V, supplies ramped over
       20 ns) with PD low and with PD high, rows startup_bit_errors, startup_wrong_reads,
       startup_reads_refused and startup_refused_q_edges at every corner; before the fix at tt,
       2 wrong reads with PD low and RDY high from 160 ns with the pin open; after it, 0 bit
       errors, 0 wrong reads, no read of the checkerboard pass refused and no Q edge in a
       refused cycle, at tt, ss and ff (`signoff sim signoff/least.toml startup --corner C`,
       extracted column)
   * - C3 read-1 margin sigma/mean 0.186 at ss, 85 C, against 0.2 (plan 0.15)
     - medium
     - M5 and M6 to 38 um2 (w 25.5, l 1.5), whose offset, scaling with I_B, dominated the
       spread; M7 at w 4 so it trips midway between Y's limits (Design failures, "Read-1 margin
       spread")
     - margin bench, 40 seeds, row margin1_sigma_over_mean; 0.145 (mean 3.50 uA) at ss_1v62_m40,
       85 C, 40 samples, schematic, commit b0df38b (`signoff sim signoff/least.toml margin
       --corner ss_1v62_m40 --at temp=85 --samples 40 -j 2`), met against the plan's 0.15; read-0 0.080 at
       ff_1v98_85. Whole run on commit a504caf with the extracted column in the margin bench:
       0.157 (mean 3.14 uA) at ss_1v62_m40, 85 C, met against 0.2, not the plan's design target
       of 0.15; read-0 0.077 at ff_1v98_85
   * - C4 the loop bench opens the FVF loop at idle only
     - medium
     - loop opened at both input states (M1 at I_B + I_read/2 and I_B - I_read/2), the lower
       margin printed
     - loop bench, row fvf_phase_margin_deg; the read of 0 gives the lower margin at
       every corner: 65.8 to 72.5 degrees over the five corners (65.8 at ss_1v62_m40), commit
       b0df38b; the bench's column carries estimated, not extracted, wiring (finding A6)
   * - C5 no mismatch run of the strobe: a column 2 sigma low decides later than the dummy plus
       its margin
     - high
     - transient mismatch run of a column with the dummy column (tb/strobe.sp: the timing,
       replica and four columns with every column's load), 40 fixed seeds at ss_1v62_m40 and
       ff_1v98_85; the least decision-to-SE slack over the samples is a row
     - strobe bench, row strobe_mismatch_slack_ns; met over 40 samples: least
       slack 0.368 ns at ff_1v98_85 (sigma 0.31 ns) and 0.697 ns at ss_1v62_m40 (sigma 0.21 ns),
       extracted column, commit 4ba4ef7, `signoff sim signoff/least.toml strobe --corner C
       --samples 40 -j 2`. On the extracted column the schematic dummy fired SE 1.05 ns before
       the columns decided; the dummy column is now the drawn data column, and the SE delay's
       second stage is starved by PBIAS (Design failures, "Strobe delay of long-channel inverters slow at
       the cold corner")
   * - C6 no known-answer test of the benches' measurement code
     - medium
     - measurement moved from the decks into tb/measure.tcl; tests/cases/ feeds it signals with a
       known answer (factor of 2, swapped edge or sign, unequal values in both orders where a
       worst is picked, missing and garbled inputs that must fail); make test runs them first
     - make measure-test (tclsh tests/run.tcl); 106 passed, 0 failed on commit ffadd5f
   * - C7 two document folders and two review tables
     - low
     - one doc/ folder; this one table
     - this document
   * - C8 tb/macro.sp said PD is held low while it is held high for the first 51 ns
     - low
     - comment made true to the stimulus (the stimulus now comes from tools/gen_stim.tcl, whose
       comments name the PD phases)
     - reading tb/macro.sp and tb/stim/macro.sp
   * - C9 PD entry run at one clock phase of eight; no wake run with IBIAS absent
     - high
     - two-column macro copy (tb/lst_macro_narrow.sp, generated by the same script) for a PD
       phase sweep; wake with IBIAS absent
     - pdphase bench, rows pd_phase_errors, pdphase_refused_data_errors and
       pdphase_refused_q_edges at ss and ff: each PD entry at its phase during a write, the word
       in flight wholly old or new, every other word unchanged; start-up bench run nopin, row
       ibias_absent_rdy_samples at every corner; met: 0 errors and 0 RDY samples at tt, ss and
       ff (`signoff sim signoff/least.toml pdphase --corner C` and the start-up bench, extracted
       column)
   * - C10 wake and bias start-up figures sampled once a clock cycle
     - medium
     - wake taken continuously, from release to Q valid (the latest Q edge) in the first read
       accepted, when no accepted read is wrong; VB settling still sampled at each access
       start, since reads move VB by about 5 mV until C1 is fixed
     - wake bench, rows wake_ns and bias_startup_ns; at tt_1v80_27 on the extracted column
       (commit 745576e) wake 164.8 ns, met; VB within 5 mV 258.9 ns after the release, not
       met (the PBIAS line's slow tail, Design failures, "VB's slow tail after wake-up"); on
       commit f8f2d70, with VB's lane shielded, 198.9 ns at tt and ss_1v62_m40 and 178.9 ns at
       ff_1v98_85, met at the clock-start samples (20 ns apart); VB's settling is still sampled
       at access starts, not continuously, because reads move VB by about 1 mV. Whole run on
       commit a504caf: wake 164.7 to 185.5 ns, met at the five corners; VB within 5 mV 178.9 ns
       (ff), 198.9 ns (tt, ss, fs) and 218.9 ns (sf_1v62_85, missed, pending after six recorded
       attempts, Design failures, "VB start-up past 200 ns at sf_1v62_85"). Still open: VB's
       settling at a resolution finer than the 20 ns clock-start samples
   * - C11 every row schematic, including the rows the specification takes extracted
     - high
     - column drawn (layout/column.tcl), DRC and LVS in signoff/column.toml, the extracted
       column (capacitance) in every macro bench
     - signoff/column.toml; read_access_ns and psr rows on the extracted column;
       signoff/column.toml ends SIGNOFF PASS (DRC zero, LVS match, sense_read1_ns 4.10 ns at
       tt, 4.06 ns at ss_1v62_m40, 3.83 ns at ff_1v98_85, commit f4cdccc); macro bench on the
       extracted column: 0 bit errors and read access 6.48 ns at ss_1v62_m40 (commit 745576e),
       4.97 ns at tt (commit 6afaee9, the earlier bias); whole run on commit a504caf: every
       macro bench on the extracted column, read access 5.41 to 6.69 ns over the five corners,
       psr_vb_ripple_mv 9.15 mV (tt) and 9.48 mV (ss)
   * - C12 no bench sees a write landing on the row read just before it
     - high
     - stimuli (tools/gen_stim.tcl) write words that differ from the row read just before, read
       that row again, and read a written row at once
     - macro and power benches, rows pattern_errors and power_bit_errors; macro bench with
       the turnaround stimuli: 0 bit errors at tt (commit 6afaee9) and ss_1v62_m40 (commit
       745576e), extracted column; power bench at tt 0 bit errors, 1.98 mW (commit 56ce0bd)
   * - C13 "accesses with RDY low are ignored" never shown while the clock gate is open
     - high
     - every cycle with RDY low and CKEN high (wake count, drain cycle) carries a write of the
       complement of the stored word and a read
     - pd and wake benches, rows pd_refused_data_errors, pd_refused_q_edges,
       wake_refused_data_errors and wake_refused_q_edges; pdphase bench (drain cycle and wake
       count of eight entries, 40 cycles with the gate open and RDY low), rows
       pdphase_refused_*; met: 0 accesses taken, 0 bits changed and 0 Q edges in the pd bench at
       tt (5 open cycles), the wake bench at tt (4) and the pdphase bench at tt, ss and ff (40)
   * - C14 input hold 0.5 ns met by about 50 ps at ss_1v62_m40; no bench tests hold
     - medium
     - the hold bench (tb/hold.sp, stimulus from tools/gen_hold.tcl) changes address, data and
       control inputs at the stated hold after CLK rise; the datasheet states a hold of 1.0 ns
       with margin at every corner
     - hold bench, rows input_hold_violations and input_hold_margin_ns; met:
       no input change taken 1.0 ns after CLK rise at the five corners; margin 0.627 ns at
       ss_1v62_m40 (the latest change still taken came 0.311 ns after the rise), schematic
       control block, commit 9c378d4, `signoff sim signoff/least.toml hold --corner C`; at the
       three range crossings (signoff/crossings.toml) 0.627 to 0.801 ns

Review of the second cut's architecture changes
-----------------------------------------------

Three changes of this issue altered the plan's structure: the VB bias gives MB2 its own twin of
MB's diode branch; the timing block's dummy column became an instance of the drawn data column,
with a starved stage in the strobe delay; the sequencer holds the bias off while RST_N is low.
One reviewer with no part in them read the changes against the specification and the plan, by
reading only (no simulation; the netlists, benches, configurations and run outputs named in its
report, not the model, the stimuli generators or the thesis), and found A1 to A17.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix
     - Covered by, and result
   * - A1 the bias branch, made before the column was drawn, merges without a text conflict in
       the cells but breaks layout/column.tcl (old device list), so DRC, LVS and every bench
       would fail; tb/measure.tcl's measure::half conflicts
     - high
     - sense strip redrawn for the new bias devices; main's measure::half kept
     - make layout, signoff/column.toml (DRC, LVS, sense_read1_ns); strip redrawn twice for the bias
       commits df78a5d and b0df38b: DRC zero in the KLayout deck and Magic's full rules, LVS 164
       devices and 42 ports match, the planted finger fault still caught (commit 9e66ec0,
       `signoff run signoff/column.toml -j 2`); main's measure::half kept, with the bias
       branch's supply argument; sense_read1_ns misses at ss_1v62_m40 (7.49 ns) because the
       column bench reads 100 ns after the bias enable, before the new bias has settled
       (pending)
   * - A2 the VB figures of the bias work are schematic; the VB lane runs beside Y and A
     - medium
     - psr on the extracted column
     - psr bench at tt_1v80_27 and ss_1v62_m40 on the extracted column, row psr_vb_ripple_mv;
       found: 10.28 mV at tt and 11.60 mV at ss before the lane was shielded (commits ffadd5f,
       745576e); VB's lane now runs between VSS shields, its coupling to PBIAS 11.8 to 2.4 fF
       and to A 7.0 to 3.1 fF (commit f4cdccc); then 9.15 mV at tt and 9.48 mV at ss, met;
       most of the remaining movement is the PBIAS line's slow settling
   * - A3 the PBIAS line's gate load about doubles and VB's decoupling triples, while BOK's delay
       is fixed: I_B may settle after RDY; bias_startup_ns already missed at ss_1v62_m40 (218.9 ns)
     - high
     - settling budget of the line against BOK's delay; capacitance only where PSR needs it
     - wake bench at every corner on the extracted column (bias_startup_ns, wake_ns,
       wake_wrong_reads), start-up bench; shown: with commit b0df38b the
       first read after the wake-up at ss_1v62_m40 read 0000 for aaaa in the psr bench (16 bit
       errors); the start-up pull-down widened for the heavier line (commit fb759e3) gave 0 bit
       errors there; bias_startup_ns met at tt, ss and ff on commit f8f2d70 by one sample
       (1.1 ns), the slow tail still its limit
   * - A4 MB2 is driven by a twin of MB's diode branch, so MB itself drives MB1 only: the
       specification's words are "a diode-connected MB driving MB1 and MB2"
     - low
     - written down in the datasheet and here: VB still comes from MB and MB1, the twin is MB's
       copy at the same size and current, and C1's fix direction named separate gate nodes
     - reading: the datasheet's "Cascode VB bias" section and this document's "Architecture
       change: VB bias" section state it
   * - A5 node Y's swing limits on the twin branch: a limiter's n-well on Y, limits from two
       model bins, the low limit and M7's trip moving apart under p/n skew, VM2 and VG2 not
       decoupled
     - medium
     - operating points of the limits against M7's trip and MB2's saturation per corner
     - macro bench at the five corners on the extracted column (pattern_errors,
       read_access_ns, strobe_slack_ns); whole run on commit a504caf (`.ci/run`, extracted
       column): 0 bit errors at the five corners, read access 5.41 (ff) to 6.69 ns (fs), least
       strobe slack 0.73 ns at ff_1v98_85
   * - A6 the loop bench has 7.2 fF on RBL and no wiring on A, against 54 fF and 19 fF drawn
     - medium
     - open the loop with the extracted capacitances
     - loop bench, row fvf_phase_margin_deg, now with the extracted wiring of RBL, A, Y and VB
       (finding E4): 55.2 deg at ss_1v62_m40 and 53.8 deg at ff_1v98_m40_rchigh, both in a read
       of 0, above 45 (`signoff sim signoff/least.toml loop --corner C -j 1`, commit 1a3482e,
       schematic devices with the extracted wiring lumped); met, closed by E4
   * - A7 a weaker M8 slows Z's return after a read-1; the dummy column reads 1 in every cycle
       and must return within the low phase
     - medium
     - keep M8 ratioed to M5; check the dummy's return at every corner
     - strobe bench at ff_1v98_85 (two reads 20 ns apart), macro bench strobe_slack_ns;
       whole run on commit a504caf: macro strobe slack 0.73 ns at ff_1v98_85 (0.73 to 1.15 ns
       over the corners), 0 bit errors and 0 extra Q edges at every corner, extracted column
   * - A8 more off pfet width in each lst_vbias
     - low
     - none needed if the power-down rows hold
     - pd and park benches at ff_1v98_85; power-down current 0.467 uA at ff_1v98_85 on
       commit 56ce0bd (extracted column, 0.124 uA in the first cut), within 2 uA and the 1 uA
       stretch; park bench at ff_1v98_85 on commit a504caf: 0.098 uA settled after 1 ms, no
       node high (after the park bench was moved to gear integration, Design failures, "Power-down
       current lost in integration ringing")
   * - A9 area and documents: the strip grows; no failure note for the C1 fix; the sense_psr
       block bench has no row; a commented-out device
     - low
     - failure note for each C1 attempt; no dead devices in cells
     - reading: a failure note records every C1 attempt with its figures; the line capacitor is
       removed, not commented out; the sense_psr block bench stays a design deck without a row
   * - A10 the starved strobe stage took its current from PBIAS, which the columns' decisions
       kick in the window where the stage acts; the strobe bench models 12 columns as a plain
       capacitor, and no bench reads 0xFFFF at ff
     - high
     - the starved source's gate is PBIAS filtered to VDD (60 kohm into 0.13 pF, 8 ns)
     - strobe bench at ff_1v98_85, 40 samples: least slack 0.352 ns (mean 1.058,
       sigma 0.28 ns) with the filter, 0.368 ns without (commits f574df4 and 4ba4ef7, extracted
       column); the bench's four columns kick PBIAS less than sixteen reading 0xFFFF would, so
       the full kick is not shown (open, with A12)
   * - A11 the strobe mismatch row ran at ss_1v62_m40 and ff_1v98_85 only; sf_1v62_85 has the
       lowest read current
     - medium
     - sf_1v62_85 added to the row, reason rewritten
     - row strobe_mismatch_slack_ns at three corners; sf_1v62_85 over 40
       samples: least slack 0.469 ns (mean 1.130, sigma 0.25 ns), commit f574df4, extracted
       column, `signoff sim signoff/least.toml strobe --corner sf_1v62_85 --samples 40 -j 2`;
       whole run on commit a504caf (final bias): least slack 0.383 ns at sf_1v62_85 (mean 1.155,
       sigma 0.28 ns), 0.402 ns at ff_1v98_85 (mean 1.137, sigma 0.24 ns), 0.582 ns at
       ss_1v62_m40 (mean 1.213, sigma 0.24 ns), every one of 120 samples positive
   * - A12 "every sample of 40 at least 0" shows about 2.2 sigma for four columns; the macro has 16
     - medium
     - a row on the slack's mean less k sigma, k chosen for 16 columns
     - open: not built in this issue; the slack's mean and sigma per corner are recorded with
       the strobe runs (Design failures, "Strobe delay of long-channel inverters slow at the
       cold corner")
   * - A13 the dummy column's tie-offs (WBL at VDD, WBLB at VSS, precharge off) leak from VDD to
       VSS through the precharge and equaliser devices, in power-down too (estimate up to 60 nA
       at ff_1v98_85)
     - low
     - within the power-down limits if the rows hold
     - pd and park benches at ff_1v98_85; included in the 0.467 uA above (commit 56ce0bd), not
       separated
   * - A14 documents: the plan's timing row and the strobe bench's absent-column PBIAS load
     - low
     - the datasheet describes the dummy column as the drawn column; the bench's load follows
       the new bias
     - reading: the datasheet's overview describes the dummy column and the starved stage
   * - A15 BOK still holds itself and its delay capacitor is tied to VDD: a VDD ramp after RST_N
       has risen, or a VDD dip while awake, sets BOK without the start-up pull-down, and reads
       with RDY high could be wrong
     - medium
     - open: the pin table requires VDD up before RST_N rises and states that a VDD dip needs a
       new reset; a circuit fix (BOK's hold cleared until the pin and line are valid) is listed
     - open: no bench ramps VDD after RST_N or dips VDD while awake
   * - A16 the sequencer change is exercised only in transistor benches
     - low
     - the logic bench and reset test of the model issue
     - logic bench and reset test around the model (rows logic_bench_failures and
       logic_reset_unknowns, 0 and 0, `signoff sim signoff/least.toml logic`, commit fab5107):
       BIAS_EN at once on PD release, held off with RST_N low; by reading, the gate netlist
       gives BIAS_EN = CKEN | (RST_N & ~PD)
   * - A17 an RST_N pulse in operation now also drops the bias
     - low
     - the pin table keeps RST_N a power-on reset
     - reading: the pin table calls RST_N a power-on reset, to be given again after a VDD
       dip

Review of the bias input's line driver (withdrawn)
--------------------------------------------------

To meet bias_startup_ns at sf_1v62_85, a line driver was tried in lst_ibias: the pin detached
from the PBIAS line, and a copy of the pin current, times eight, feeding a diode eight times M0 on
the line; in a second version the copy's gate was the pin filtered to VDD (about 50 kohm into
0.85 pF, bypassed from the start-up pull-down's start to BOK). A reviewer with no part in it
read both versions against the specification and the plan, by reading only (the cell before and
after, the specification, the plan and its review, the other cells, the benches, the
configuration and three earlier wake runs' waveforms; no simulation, no kit model files, no
layout). The cell changed while the review ran; the findings are on the filtered version, with
notes where they also hold for the first. The change was withdrawn after the runs named below,
so the findings stand against a design that is not in the tree; they are kept for the next
attempt (Design failures, "VB start-up past 200 ns at sf_1v62_85").

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix
     - Covering run
   * - A18 the filter's bypass hands the filter node's power-down charge (held at VDD) to the pin
       at start, so the pin copies, the pull-down and BOK come late; wake-up at ss may lose a
       cycle
     - high
     - tie the filter to the pin from release, or close the bypass only near the pin's level
     - wake bench on the filtered version: wake 205 ns at sf_1v62_85 and 225 ns at
       ss_1v62_m40, against 200 (`signoff sim signoff/least.toml wake --corner C -j 1`,
       extracted column); shown, change withdrawn
   * - A19 the copy and the sink have drain voltages far from their references' (about -0.5 V
       at ss, +0.3 V at ff), a systematic error of several percent in the column currents, and
       three more mirror stages add random error; thresholds set for a line equal to the pin
     - medium
     - cascodes holding the drain voltages equal, or longer devices
     - wake bench: VB's awake value moved from 1.0996 to 1.1086 V at sf_1v62_85 with the
       unfiltered version; change withdrawn; named as the condition of the next attempt
   * - A20 supply rejection must be shown again: when the ripple starts the pin lags the supply
       and the chain carries it to the line
     - medium
     - psr bench at tt and ss with PBIAS and the pin saved
     - psr bench at ss_1v62_m40: psr_vb_ripple_mv 14.3 mV unfiltered, 20.1 mV filtered, 16.2
       mV with a capacitor on the copy's diode, against 10 (extracted column); shown, change
       withdrawn
   * - A21 the doubled pin switch and the sink add power-down leakage
     - low
     - none needed if pd_current_ua holds
     - not run on the withdrawn change
   * - A22 active power rises by about 0.16 mW (90 uA); the plan's split for the bias is
       exceeded
     - low
     - none needed if active_power_mw holds
     - not run on the withdrawn change
   * - A23 the plan and the documents no longer describe the bias input (new nodes, R8's row,
       stale comments)
     - low
     - a section here and updated rows, if the change is kept
     - reading: the change is withdrawn; R8's row and the comments describe the design in the
       tree

Review of the bias distribution change (B1 to B5)
-------------------------------------------------

The PBIAS line carries the gates of M5, M6 and both MS devices in sixteen columns, the dummy
column and the replica, about 9.4 pF with the drawn wiring. It settled through the 10 uA pin
diode M0 and the pin isolation, about 9.4 pF times (13 + 3) kohm, a 150 ns tail at sf_1v62_85
(finding E2). The change scales the pin current and M0 together by four: IBIAS is 40 uA, M0 is
four repeated instances of the earlier W 10 L 1 diode and its switch four of the earlier
W 4 L 0.25, so PBIAS and every column current are those of the earlier design, and the tail
becomes about 9.4 pF times (3.3 + 3) kohm. Distributing currents to a local pfet diode in each
column was not chosen: each column's current would pass two mirrors, adding their mismatch to
the read-1 margin's spread (sigma/mean 0.157 at ss_1v62_m40, 85 C, against 0.2), and the 14 um
strip would need redrawing. In a block deck of lst_ibias, the replica and seventeen lst_vbias and
lst_fvfcc loads with the bench's pin mirror (scratch deck, not committed; ripple from power-on,
VB taken over 300 to 500 ns, no reads), VB moved 2.6 mV pk-pk at tt_1v80_27 and 3.5 mV at
ss_1v62_m40 with the 40 uA pin, against 5.6 and 6.9 mV with the 10 uA pin.

One reviewer with no part in the change read the proposal, the specification, the plan, its
review, the cells, the bench drivers and the earlier attempts' failure note, by reading only
(and three waveforms of the scratch block deck, printed with awk), before the change was built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix
     - Covering run
   * - B1 the pin-settled wait was timed by the copy's extra current while the 10 uA pin rose
       slowly; with the faster 40 uA pin the pull-down starts 9.7 ns later and BOK 11.4 ns later
       at sf_1v62_85, so the wake-up can lose a clock cycle (ss_1v62_m40 at 185.4 ns today would
       pass 200)
     - high
     - the wait's discharge device widened from W 0.42 to W 1, so the wait is about 10 ns; the
       pull-down aims at 95 % of the pin copy in place of 90 %
     - wake bench (`signoff sim signoff/least.toml wake --corner C -j 1`, extracted column):
       see the E2 row for the figures at every corner
   * - B2 the model, the logic benches and the documents still assume 10 uA; a user supplying
       10 uA would get I_B of about 3.75 uA while BOK still rises
     - medium
     - the pin tables say 40 uA; the model's pin threshold is 20 uA (half the nominal) and the
       logic benches drive 40 uA and test 16 uA as too low
     - `make logic` (failures 0, reset_unknowns 0) and `make model` (PASS) on commit 3aa55b2
   * - B3 a single W 40 M0 and W 16 switch shift PBIAS by 2.8 mV and every I_B by about 3 %
       against the W 10 device at sf_1v62_85
     - low
     - M0 and its switch as four repeated instances of the earlier devices
     - block deck at sf_1v62_85: PBIAS 0.4687 V and VB 1.1034 V after 1 us, as with the 10 uA
       design (0.4687 V, 1.1035 V)
   * - B4 a wider isolation (1.5 kohm) gives back the ripple gain for little start-up gain
     - low
     - the isolation is kept at about 3 kohm
     - psr bench at tt and ss: see the E3 row
   * - B5 the working tree held the change before the review, with the switch's junction
       values of the narrower device and stale comments
     - low
     - junction values and comments restated (four repeated instances, so the junction values
       are the earlier ones)
     - reading of cells/lst_ibias.sp

Review of the built macro (E1 to E9)
------------------------------------

One reviewer read the tree of commit 58a2d25 against the specification and the plan and ran, in
a scratch clone, the wake bench at tt_1v80_27 and sf_1v62_85, the loop bench with the extracted
capacitances lumped in, and block decks of lst_ibias with its loads. Figures below name their
run; "whole run" is the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix
     - Covering run and result
   * - E1 bias_startup_ns took VB's final value at 430 to 470 ns while VB still rose (tail
       about 150 ns): 218.9 ns at sf recorded, about 260 ns against the flat value; fails at tt
     - high
     - the final value is the mean of VB's end-of-cycle level over the last quarter of the run;
       no figure while that quarter drifts by more than 0.2 mV or the run holds fewer than five
       tail time constants; every point judged before the first accepted read and each cycle's
       last 2 ns after it, so the figure is finer than a cycle; known-answer cases with 20, 35
       and 150 ns tails, a drifting end, sub-cycle crossings
     - tests/cases/wake.test (`make measure-test`: 161 passed, 0 failed, commit 3965c45); on
       the earlier bias the bench gives no figure at sf (drift 0.489 mV, tail 144.6 ns, commit
       bc2b1a2); wake bench, row bias_startup_ns, with the 40 uA bias: 92.5 to 129.9 ns at the five
       corners (E2's runs), the last quarter drifting under 0.01 mV; met
   * - E2 the PBIAS line's tail is C_line (1/gm0 + R_iso), about 150 ns at sf; the analysis
       that no faster line keeps VB's ripple under 10 mV does not hold
     - high
     - IBIAS 40 uA into four repeated instances of the earlier M0 and switch, reviewed first
       (B1 to B5 above); the pin-settled wait shortened, the pull-down aimed at 95 % of the pin
       copy; the column is not changed and its drawing is the same
     - wake bench, `signoff sim signoff/least.toml wake --corner C -j 1` (extracted column,
       cells of commit 380724b, measurement of 3965c45): bias start-up 107.5 (tt), 127.2 (ss),
       92.5 (ff), 129.9 (sf), 118.3 ns (fs), wake 164.3 to 165.5 ns (185.5 ns at fs before);
       `signoff run signoff/column.toml`: SIGNOFF PASS (commit 3aa55b2); met at every corner run;
       whole CI run on commit 0e52e34 (its wake runs): 107.0, 128.0, 92.6, 130.1, 118.1 ns, wake
       164.4 to 165.7 ns
   * - E3 psr_vb_ripple_mv measured the wake tail and a 50 mV supply step: the ripple started
       189 ns after release, from vdd to vdd + 0.1
     - high
     - ripple from power-on, so the bias wakes under it; VB's peak-to-peak over whole ripple
       periods with reads, from release + 200 ns; the quiet run at the ripple's mean, its own
       VB movement printed; the supply step is not kept as a case
     - tests/cases/psr_window.test; psr bench (`signoff sim signoff/least.toml psr --corner C
       -j 1`, commit 3965c45, 40 uA bias): 8.43 mV at tt, 8.92 mV at ss, met, against 13.81 mV
       at ss with the 10 uA bias (commit 6b4cde5); each 10 ns period alone 6.8 to 8.5 mV at ss,
       so the plan's 5 mV design figure is not reached; met; whole CI run on commit 0e52e34 (its
       psr runs): 8.50 mV at tt, 9.02 mV at ss, no bit error
   * - E4 the loop bench loaded RBL with 7.2 fF and A and Y with nothing (drawn 56.3, 23.4,
       17.0 fF)
     - medium
     - the loop bench carries the extracted totals of RBL, A, Y and VB (52.1 fF), at both input
       states and every corner
     - loop bench (commit 1a3482e): read 0 the worse state everywhere, 55.2 deg at ss_1v62_m40,
       53.8 deg at ff_1v98_m40_rchigh (signoff/crossings.toml), 58.0 to 62.2 deg at the other
       corners; datasheet restated; met
   * - E5 loads from a 5 um pitch beside a 14 um drawing: global lines 80 um, the dummy
       wordline about 28 fF lighter than a read wordline, the strobe copy's absent columns'
       PBIAS 3.8 pF
     - medium
     - global lines 224 um (34 fF); the dummy wordline 15 extracted read-wordline segments
       (40.8 fF); the strobe copy's absent columns' loads from a block deck of the extracted
       column (tb/blocks/line_loads.sp): PBIAS 0.47 to 0.50 pF a column with its devices
       saturated, so 5.9 pF for twelve, not the 9.2 pF of full gate oxide
     - strobe bench, strobe_mismatch_slack_ns 0.468 ns at sf_1v62_85 and 0.439 ns at
       ff_1v98_85 (commits c24236d, 1a3482e, 40 samples); macro bench strobe_slack_ns 0.666 ns
       at ff_1v98_85; met
   * - E6 stale sizing comments in lst_ibias, lst_precharge, lst_wdrv and lst_replica; the
       datasheet's crossing at ff_1v98_m40_rchigh "not measured"
     - low
     - comments restated; the write driver and precharge checked on the extracted column
       (tb/blocks/array_write.sp: 0 write errors at the five corners, precharge back to 90 %
       within 1.94 ns at ss); the replica's 7.2 fF kept (tb/blocks/replica_wake.sp: REFP
       settles at the same time with 7.2 and 56.3 fF)
     - reading of the cells; margin bench at ff_1v98_m40_rchigh: read-1 12.6 uA, read-0
       12.9 uA (commit 1a3482e), in the datasheet
   * - E7 the macro benches' 0.5 ns trapezoidal steps read the access about 0.35 ns short;
       the pd bench's current integrated over the same steps
     - medium
     - a tick source in the macro bench's and the model read's stimuli (tools/gen_stim.tcl)
       puts a corner every 0.4 ns from 0.5 to 8.9 ns after each read's CLK rise; the rest of the
       run steps up to 2 ns, as do the pd and power benches (Design failures, "Macro bench's
       access: time points over each read", "Tick source: five time points a corner in the
       whole macro bench")
     - 712 ns copy of the macro bench against corners every 0.1 ns over the reads: every Q edge
       within 0.044 ns at tt_1v80_27 and 0.037 ns at fs_1v62_m40 with corners every 0.4 ns
       (0.016 and 0.013 ns every 0.2 ns; commit 2de5b0f cells); the model bench's read within
       0.005 ns of 0.1 ns steps throughout at tt with corners every 0.2 ns; pd bench at
       ff_1v98_85 0.4745 uA at the new steps, 0.4748 uA at 0.5 ns, and 0.4664 against
       0.4673 uA with gear (commit 58a2d25 cells); whole run on commit b0f0250 (corners every
       0.2 ns): access 5.98 (ff) to 6.91 ns (fs), 0 bit errors, 16183 time points at tt against
       9345 and 46 to 50 minutes a corner; whole run on commit d69cbdb (corners every 0.4 ns,
       `.ci/run` on a clean clone): access 6.33 (tt), 6.70 (ss), 6.04 (ff), 6.55 (sf), 6.92 ns
       (fs), 0 bit errors, 12045 to 12506 time points and 32 to 34 minutes a corner; met
   * - E8 in a fresh clone `make tt` stopped at once (no drawn column); long runs silent
     - medium
     - tt, corners, mc, crossings, datasheet and psr-sweep depend on the sequencer, the
       netlists and the column; each long target says what it runs, its run folder and about
       how long
     - `git clone` then `make tt` (commit 1a3482e): 27 minutes, exit 0, 0 bit errors,
       generated files unchanged; `make model` PASS, `make logic` 0 failures; met
   * - E9 statements false at slow transistors, 1.62 V, 85 C, outside the locked corners: read
       access slower than at fs_1v62_m40; read-1 decisions can follow SE; CLK must stay high 10 ns
     - low
     - datasheet and README restated
     - reading of the documents
