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
     - macro bench (checkerboard neighbours are inverses), row pattern_errors; power bench writing rows one address bit apart and reading the row written the step before, row power_bit_errors; met: 0 bit errors at every corner in the macro bench, 0 in the power bench at tt
   * - R2 data out transparent while CLK is high
     - high
     - dummy column fires SE; data-out latches capture at SE; Q held through writes
     - macro bench counts every Q edge against one per changed bit, row q_single_edge; met: no extra Q edge at any corner
   * - R3 precharge before the written row's WWL falls
     - high
     - precharge, write-driver release and latch opening wait for the dummy wordline's fall; core beta 1.52
     - macro bench at fs_1v62_m40 (the inverse pattern writes 0 over 1 in every cell), row pattern_errors; array block bench tb/blocks/array_write.sp; met: 0 bit errors at fs_1v62_m40; the array bench keeps a written 0 below 0.25 mV as precharge turns on
   * - R4 replica without a VB source
     - high
     - the replica is a column read path with a bitcell held at 1, two column clamps and its own lst_vbias; REFP mirrored 1:2
     - margin bench, rows margin1_* and margin0_*; reference 0.98 to 1.06 of I_read/2 over the corners in tb/blocks/sense_read.sp; met: read-1 margin mean 3.47 uA (ss, 85 C) to 7.64 uA (ss, -40 C), read-0 margin 5.86 uA at ff
   * - R5 FVF loop stability with the bitline at its input
     - high
     - 2.4 um2 of gate at node A, M1/M3 4 um2
     - loop bench, idle with the reference injected and RBL fully loaded, row fvf_phase_margin_deg; met: 66.1 to 72.2 degrees over the five corners
   * - R6 asynchronous PD cutting an access short
     - high
     - PD passes the sequencer's synchroniser; EN latched at CLK rise; bias and clock gate drop a cycle after EN
     - pd bench: PD rises 3 ns into a write of word 5, which reads back wholly new, row pd_retention_errors; shown for one phase only: word 5 reads back wholly new and 0 bit errors at every corner; the other seven phases are not run yet
   * - R7 periphery switching in power-down
     - high
     - latch-based clock gate on CKEN; input latches closed while CKEN is low
     - pd bench with CLK at 50 MHz and inputs toggling, rows pd_current_ua and pd_wordline_samples; met: 0.124 uA at ff_1v98_85 with CLK and inputs running, no wordline clock in power-down
   * - R8 pin capacitance on PBIAS
     - high
     - pin isolated from PBIAS by about 4 kohm once BOK is high; PBIAS decoupled to VDD; VB decoupled to VSS
     - psr bench, row psr_vb_ripple_mv; missed: VB moves 94.6 mV pk-pk at tt and 84.4 mV at ss, mostly with the reads (5.9 and 7.1 mV from ripple alone in tb/blocks/sense_psr.sp); listed as pending
   * - R9 wake-up from a drained bias; RDY without IBIAS
     - high
     - source switches cut the branches and the pin opens; proportional start-up pull-down on PBIAS; BOK latched; RDY needs the count and BOK
     - wake bench, rows wake_ns and bias_startup_ns; pd bench, row pd_pin_current_ua; met: t_wake 169 ns and VB settled 179 ns after release at every corner; pin current 0.0003 uA in power-down. The run with IBIAS absent is not built yet
   * - R10 benches that pass when they find nothing
     - medium
     - every measure tested before its figure is printed; VB settle against its awake value after crossing 50%; t_wake only when every read with RDY high is right; i_pd from I(VDD) alone, the pin apart; margins signed
     - the benches' own definitions; the definitions are in the benches; no planted fault on them yet
   * - R11 access split in schematic terms
     - high
     - sense budget 2.5 ns schematic; decode in setup
     - macro bench, row read_access_ns (schematic); met on the schematic: 2.99 ns (ff) to 4.44 ns (ss); the extracted column is not drawn yet
   * - R12 sense margin against mismatch
     - high
     - M1/M3 4 um2, M5/M6 15 um2, reference output 4 um2, read stack 0.42 um2 per device at L = 1
     - margin bench with 40 seeds, rows margin1_sigma_over_mean and margin0_sigma_over_mean; met: sigma/mean 0.186 for read-1 at ss, 85 C and 0.106 for read-0 at ff, 40 seeds
   * - R13 M1 near cut-off at ff
     - medium
     - I_B = 15 uA, above I_read(ff)/2 = 8.3 uA; M1 keeps about 6.7 uA in a read-1 at ff
     - margin and macro benches at ff_1v98_85; met: I_B 16.1 uA against I_read/2 of 6.0 uA at ff; 0 bit errors at ff
   * - R14 headroom at the slow corner
     - medium
     - M1/M2 at L = 1 and 0.5; VB 1.25 V at ss_1v62_m40, M5 with 0.28 V against 0.14 V of saturation before the body tie lowered VB
     - loop and macro benches at ss_1v62_m40 and fs_1v62_m40; met: 0 bit errors and 66.1 degrees at ss_1v62_m40, 0 bit errors and 66.6 degrees at fs_1v62_m40
   * - R15 CI time
     - medium
     - data preloaded by .ic where writing is not the test; one rippled and one quiet run a corner; 19 macro-scale transients
     - CI's wall time, recorded in the README; CI took 30.8 minutes (commit 1f77367) on 8 cores with five simulations at a time, against 30 aimed at and 120 allowed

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
     - row strobe_slack_ns (macro bench, every corner); the mismatch run is listed as pending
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
line. Each lst_vbias draws 2.5 uA more (about 50 uA for the macro's 20 instances).

Points for review: MB_2 matches MB only as devices do, which sets VC and not the comparator's
balance; the limits of Y now depend on the bias branch and not on a rail; the decision point and
both limits at every corner. Covered by the psr bench (row psr_vb_ripple_mv, 4.69 mV at tt and
5.64 mV at ss_1v62_m40 on the schematic, commit b0df38b; see the README for the current run), the
margin bench (rows margin1_* and margin0_*) and the one-column deck tb/blocks/sense_psr.sp.
