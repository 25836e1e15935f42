# LEAST

LEAST is a 16-word by 16-bit SRAM hard macro on SKY130 for the packet-header buffers of an
optical-link chip. It has one read/write port and 8T cells, so reads never disturb the stored
data. Each single-ended read bitline is sensed in current mode by a flipped-voltage-follower
(FVF) current comparator. The comparator's bias node VB comes from a cascode structure, a
diode-connected MB driving MB1 and MB2, in place of the resistor of a plain FVF comparator, so
VB stays put while the supply moves. A replica of the read path injects half the read current
into every bitline as the reference. Power-down keeps the array powered with its data, and a
power-mode sequencer raises RDY once the bias is back.

The circuits are hand-written SPICE on nfet_01v8, pfet_01v8 and nfet_01v8_lvt, for 1.62 to
1.98 V and -40 to 85 C. The sequencer is synthesisable SystemVerilog mapped to
sky130_fd_sc_hd and simulated as kit cells inside the transistor benches.

## Block diagram

```
           CLK RST_N PD                       CE WE A[3:0] D[15:0]
              |                                     |
        +-----v------+  CKEN EN        +------------v-------------+
 VDDL --| lst_seq    |---------------->| lst_ctrl                 |
        | (kit cells)|<-- BOK          | clock gate, input latches|
        +-----+------+    |            +--+----------+--------+---+
              | BIAS_EN   |          A_l  | RCLK WCLK| WLCLK  | D_l, WDE, PCH_N
        +-----v------+    |        +------v-----+    |   +----v-------------+
 IBIAS--| lst_ibias  |----+        | lst_rowdec |    |   | lst_timing       |
        +-----+------+             +--+------+--+    |   | dummy WL, dummy  |
              | PBIAS                 |RWL   |WWL    +-->| column -> SE     |
        +-----v------+  REFP      +---v------v--------+  +--------+---------+
        | lst_replica|----------->| lst_column x 16   |           | SE
        +------------+            | 16 lst_bitcell    |           |
                                  | lst_precharge     |  OUT  +---v------+
                                  | lst_vbias (MB,    |------>| lst_dout |--> Q[15:0]
                                  |  MB1, MB2, M5, M6)|       | x 16     |
                                  | lst_fvfcc         |       +----------+
                                  +--------^----------+
                                           | WBL, WBLB
                                  lst_wdrv x 16
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | array and periphery |
| VDDL | supply | the sequencer alone, so the power-down current of VDD excludes it |
| CLK | in | 50 MHz nominal, about 50% duty; must run at least five cycles after PD rises, after which it may stop low, and must run while waking |
| RST_N | in | asynchronous power-on reset of the sequencer: low until VDD and VDDL are up, and low again after any VDD dip (the bias-good flag can set itself during a VDD ramp with the bias on); holds the bias off while low |
| CE, WE, A[3:0], D[15:0] | in | taken while CLK is low and latched at CLK rise; hold 1.0 ns after the rise (see the datasheet) |
| Q[15:0] | out | changes once per read, t_acc after CLK rise, held until the next read's strobe; low in power-down |
| PD | in | 1: power-down with data kept; entry and release pass the sequencer's synchroniser; either level at power-on |
| RDY | out | 1: accesses are accepted; accesses with RDY = 0 are ignored |
| IBIAS | in | 40 uA sunk from the pin; the pin is opened in power-down |

## Results

The table below is from one whole run: `.ci/run` (which runs `make test`) on a clean clone of
commit abb5fd0, with an empty HOME, on 8 cores with five simulations at a time. The drawn column
passed on its own first (`signoff run signoff/column.toml`: SIGNOFF PASS, DRC and LVS clean); the
macro's run ended SIGNOFF OPEN, with 50 of 51 rows met and the one failed row, bias_startup_ns at
sf_1v62_85, on signoff/pending; the three planted faults were caught. The run took 5710 s (95.2
minutes) of wall time: the specification check 5311 s and the planted faults 343 s. Every row's
figure is the one that the whole run on commit fed6c5c gave; the two rows added since
(model_access_error_slow_pct and margin1_hot_sigma_over_mean) are parts of locked rows that the
planted faults are aimed at, so that each fault reruns that part alone (Design failures, "CI over
120 minutes: the planted faults one core each"). CI aims at 30 minutes and takes more: its 24
macro-scale runs, about 4 GB each, go five at a time on this machine's 24 GB, and in this run
each of the macro bench's took 20 to 22 minutes and each of the power-down bench's 13 to 14.

"Column view" says which view of the sense column the row's bench simulated: "extracted" where
the bench holds the drawn column (capacitance extracted), "schematic" where it holds no column
(the loop bench, with estimated wiring; the hold bench, the control block alone), "drawn layout"
for the area, "no circuit" for the logic bench (Icarus) and the flow (OpenROAD). signoff's
status text says "on the schematic" wherever any block of the bench is a netlist without layout
(the control, bias and sequencer blocks are not drawn), extracted column or not. The model rows
compare the real-number model with the macro's transistors at each corner. The macro bench's
access (read_access_ns) is read at 0.5 ns steps and runs about 0.35 ns short at tt; the model
bench's transistor read at 0.2 ns steps (read_access_fine_ns) gives the figure to quote (Design
failures, "Macro benches read the access short at 0.5 ns steps"). The one "fail" row is the
pending list's: bias_startup_ns at sf_1v62_85 (best figure 218.9 ns, the PBIAS line's slow
settling, six attempts in doc/failures.md).

From `.ci/run (make test)` on commit abb5fd0; verdict of that run: OPEN.
Generated by tools/results_table.py from that run's report; do not edit by hand.

| row | about | figure, limit and worst corner | status | column view | run |
|---|---|---|---|---|---|
| function_tt | whole macro on transistors, checkerboard and inverse written then read, typical corner | 0 bits (at most 0) at tt_1v80_27 | pass | extracted | `signoff sim signoff/least.toml macro` at abb5fd0 |
| pattern_errors | pattern test, zero bit errors at every corner (transistors) | 0 bits (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml macro` at abb5fd0 |
| read_access_ns | read access, clock to valid Q, worst bit and read, extracted column in the macro | 6.688608 ns (at most 10) at fs_1v62_m40; 5 values from 5.4134 to 6.6886 | pass | extracted | `signoff sim signoff/least.toml macro` at abb5fd0 |
| read_access_stretch_ns | stretch: read access at the worst corner (extracted) | 6.688608 ns (at most 6) at fs_1v62_m40; 5 values from 5.4134 to 6.6886, 3 outside | stretch, missed on the schematic | extracted | `signoff sim signoff/least.toml macro` at abb5fd0 |
| margin1_mean_ua | read-1 current minus reference, mean of 40 seeds | 3.139046 uA (at least 0) at ss_1v62_m40 temp=85, mean of 40 samples; 2 values from 3.139 to 7.3102 | pass | extracted | `signoff sim signoff/least.toml margin` at abb5fd0 |
| margin1_sigma_over_mean | read-1 margin: sigma/mean at most 0.2, so the mean exceeds 5 sigma | 0.1569537 (at most 0.2) at ss_1v62_m40 temp=85, sigma/mean of 40 samples; 2 values from 0.090578 to 0.15695 | pass | extracted | `signoff sim signoff/least.toml margin` at abb5fd0 |
| margin0_mean_ua | reference minus read-0 leakage, mean of 40 seeds | 5.418681 uA (at least 0) at ff_1v98_85, mean of 40 samples | pass | extracted | `signoff sim signoff/least.toml margin` at abb5fd0 |
| margin0_sigma_over_mean | read-0 margin: sigma/mean at most 0.2, so the mean exceeds 5 sigma | 0.07732295 (at most 0.2) at ff_1v98_85, sigma/mean of 40 samples | pass | extracted | `signoff sim signoff/least.toml margin` at abb5fd0 |
| psr_errors | reads under 100 mV pk-pk supply ripple at 100 MHz (extracted) | 0 bits (at most 0) at tt_1v80_27; 2 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml psr` at abb5fd0 |
| psr_access_slowdown_pct | access under ripple against a quiet supply at the ripple's mean | 7.795761 % (at most 15) at ss_1v62_m40; 2 values from 3.7832 to 7.7958 | pass | extracted | `signoff sim signoff/least.toml psr` at abb5fd0 |
| psr_vb_ripple_mv | peak-to-peak movement of the FVF bias node VB under ripple | 9.484499 mV (at most 10) at ss_1v62_m40; 2 values from 9.1525 to 9.4845 | pass | extracted | `signoff sim signoff/least.toml psr` at abb5fd0 |
| wake_ns | PD release to the first correct read, sequencer acting (transistors) | 185.4913 ns (at most 200) at fs_1v62_m40; 5 values from 164.7 to 185.49 | pass | extracted | `signoff sim signoff/least.toml wake` at abb5fd0 |
| bias_startup_ns | start-up: VB within 5 mV of its final value after PD release, from its power-down state | 218.8746 ns (at most 200) at sf_1v62_85; 5 values from 178.88 to 218.87, 1 outside | fail | extracted | `signoff sim signoff/least.toml wake` at abb5fd0 |
| pd_current_ua | macro current in power-down with data retained, sequencer excluded (transistors) | 0.467288 uA (at most 2) at ff_1v98_85 | pass | extracted | `signoff sim signoff/least.toml pd` at abb5fd0 |
| pd_current_stretch_ua | stretch: power-down current at the fast corner, 85 C | 0.467288 uA (at most 1) at ff_1v98_85 | stretch, met on the schematic | extracted | `signoff sim signoff/least.toml pd` at abb5fd0 |
| pd_retention_errors | data read back after power-down, at every corner (transistors) | 0 bits (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml pd` at abb5fd0 |
| active_power_mw | alternating read and write at 50 MHz (transistors) | 1.98025 mW (at most 3) at tt_1v80_27 | pass | extracted | `signoff sim signoff/least.toml power` at abb5fd0 |
| fvf_phase_margin_deg | phase margin of the FVF loop with the read bitline at its input, every corner | 65.84171 deg (at least 45) at ss_1v62_m40; 5 values from 65.842 to 72.523 | pass | schematic | `signoff sim signoff/least.toml loop` at abb5fd0 |
| column_area_um2 | area of the drawn sense column | 4618.722 um2 (no limit) at the bounding box of lst_column | stretch, measured | drawn layout | `signoff run signoff/least.toml` (layout of column) at abb5fd0 |
| model_access_error_pct | model against the transistor macro on read access time, same corner | 3.045 % (at most 10) at sf_1v62_85; 5 values from 1.243 to 3.045 | pass | extracted | `signoff sim signoff/least.toml model` at abb5fd0 |
| logic_bench_failures | self-checking bench of the sequencer around the model | 0 (at most 0) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml logic` at abb5fd0 |
| logic_reset_unknowns | outputs unknown after reset in Icarus | 0 (at most 0) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml logic` at abb5fd0 |
| flow_route_violations | detailed-route violations of the sequencer through OpenROAD with sky130_fd_sc_hd | 0 (at most 0) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml flow` at abb5fd0 |
| flow_derate_pct | on-chip-variation derate applied to the slack below | 5 % (at least 5) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml flow` at abb5fd0 |
| flow_setup_slack_slow_ns | setup slack at the slow corner, 5% derate | 1.0866 ns (at least 0) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml flow` at abb5fd0 |
| flow_hold_slack_slow_ns | hold slack at the slow corner, 5% derate | 0.618 ns (at least 0) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml flow` at abb5fd0 |
| flow_setup_slack_fast_ns | setup slack at the fast corner, 5% derate | 1.7149 ns (at least 0) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml flow` at abb5fd0 |
| flow_hold_slack_fast_ns | hold slack at the fast corner, 5% derate | 0.1523 ns (at least 0) at tt_1v80_27 | pass | no circuit (Icarus or OpenROAD) | `signoff sim signoff/least.toml flow` at abb5fd0 |
| power_bit_errors | rows one address bit apart written and read back alternately: no stale wordline | 0 bits (at most 0) at tt_1v80_27 | pass | extracted | `signoff sim signoff/least.toml power` at abb5fd0 |
| q_single_edge | Q changes once per read and holds between strobes | 0 edges (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml macro` at abb5fd0 |
| strobe_slack_ns | every read-1 decision made before the sense strobe | 0.7297523 ns (at least 0) at ff_1v98_85; 5 values from 0.72975 to 1.1494 | pass | extracted | `signoff sim signoff/least.toml macro` at abb5fd0 |
| pd_wordline_samples | no wordline clock while in power-down with the clock and inputs running | 0 samples (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml pd` at abb5fd0 |
| pd_pin_current_ua | the IBIAS pin is opened in power-down | 0.0003195568 uA (at most 0.01) at sf_1v62_85; 5 values from 0.00016024 to 0.00031956 | pass | extracted | `signoff sim signoff/least.toml pd` at abb5fd0 |
| park_high_samples | clock parked low five cycles after PD rises: bias, clock enable, wordlines and Q all low | 0 samples (at most 0) at ff_1v98_85 | pass | extracted | `signoff sim signoff/least.toml park` at abb5fd0 |
| park_settled_current_ua | power-down current after 1 ms with the clock parked, from the settled state | 0.09849579 uA (at most 2) at ff_1v98_85 | pass | extracted | `signoff sim signoff/least.toml park` at abb5fd0 |
| wake_wrong_reads | every read accepted with RDY high after wake-up is correct | 0 reads (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml wake` at abb5fd0 |
| input_hold_violations | control block: address, CE and WE changed at the stated hold of 1 ns after CLK rise are not taken | 0 inputs (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | schematic | `signoff sim signoff/least.toml hold` at abb5fd0 |
| input_hold_margin_ns | control block: stated hold less the latest input change after CLK rise that the latches take | 0.6145717 ns (at least 0.3) at sf_1v62_85; 5 values from 0.61457 to 0.79447 | pass | schematic | `signoff sim signoff/least.toml hold` at abb5fd0 |
| startup_bit_errors | start from every node at 0 V, PD low and PD high: bits wrong in reads with RDY high (two-column copy) | 0 bits (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml startup` at abb5fd0 |
| startup_wrong_reads | start from every node at 0 V, PD low and PD high: reads with RDY high that return a wrong word | 0 reads (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml startup` at abb5fd0 |
| startup_reads_refused | start from every node at 0 V: reads of the checkerboard pass refused, RDY still low from cycle 14 (290 ns) | 0 reads (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml startup` at abb5fd0 |
| startup_refused_q_edges | start from every node at 0 V: Q edges in cycles with RDY low and the clock gate open | 0 edges (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml startup` at abb5fd0 |
| ibias_absent_rdy_samples | IBIAS pin open, a cold start with PD low and a wake-up from PD: waveform points with RDY high | 0 samples (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml startup` at abb5fd0 |
| pd_phase_errors | PD raised at eight phases of a cycle, mid-write included: word in flight wholly old or new, other bits and RDY as expected | 0 (at most 0) at ss_1v62_m40; 2 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml pdphase` at abb5fd0 |
| pdphase_refused_data_errors | writes and reads with RDY low at eight PD entries: accesses taken plus bits changed by writes of the complement | 0 (at most 0) at ss_1v62_m40; 2 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml pdphase` at abb5fd0 |
| pdphase_refused_q_edges | Q edges while RDY is low and the clock gate open (drain cycle, wake count), eight PD entries | 0 edges (at most 0) at ss_1v62_m40; 2 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml pdphase` at abb5fd0 |
| pd_refused_data_errors | drain read, writes of the complement in power-down and the wake count: accesses taken plus bits changed | 0 (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml pd` at abb5fd0 |
| pd_refused_q_edges | Q edges while RDY is low and the clock gate open, power-down bench | 0 edges (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml pd` at abb5fd0 |
| wake_refused_data_errors | writes of the complement and reads before RDY rises: accesses taken plus bits changed | 0 (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml wake` at abb5fd0 |
| wake_refused_q_edges | Q edges in the wake count, RDY low and the clock gate open | 0 edges (at most 0) at tt_1v80_27; 5 values from 0 to 0 | pass | extracted | `signoff sim signoff/least.toml wake` at abb5fd0 |
| read_access_fine_ns | read access, clock to valid Q, worst bit and polarity over six reads after wake-up, extracted column in the macro, at steps of at most 0.2 ns (the macro bench's 0.5 ns steps read it short) | 6.7945 ns (at most 10) at fs_1v62_m40; 5 values from 5.9349 to 6.7945 | pass | extracted | `signoff sim signoff/least.toml model` at abb5fd0 |
| model_access_error_slow_pct | model against the transistor macro on read access time, at the slow corner | 2.174 % (at most 10) at ss_1v62_m40 | pass | extracted | `signoff sim signoff/least.toml model` at abb5fd0 |
| margin1_hot_sigma_over_mean | read-1 margin at the slow corner, 85 C: sigma/mean at most 0.2, so the mean exceeds 5 sigma | 0.1569537 (at most 0.2) at ss_1v62_m40 temp=85, sigma/mean of 40 samples | pass | extracted | `signoff sim signoff/least.toml margin` at abb5fd0 |
| strobe_mismatch_slack_ns | least time from a column's read-1 decision to SE, four columns and the dummy column under mismatch, every sample | 0.3860917 ns (at least 0) at sf_1v62_85 sample 9; 120 values from 0.38609 to 1.9275 | pass | extracted | `signoff sim signoff/least.toml strobe` at abb5fd0 |


## Sign-off

The project needs `signoff`, the sign-off command installed on the machine; it is not part of
this repository. `make test` draws the column, runs `signoff run signoff/column.toml` (the
drawn column alone) and `signoff run signoff/least.toml` whole, and then prints
signoff/pending, the list of rows, cells and faults not met or not built yet, with the reason
for each. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list.

| command | what it runs |
|---|---|
| `make test` | the whole sign-off and the pending list (CI runs this through `.ci/run`) |
| `make tt` | the macro bench at tt_1v80_27: the checkerboard and its inverse written to all 16 words and read back |
| `make corners CORNER=ss_1v62_m40` | the same bench at one corner |
| `make mc SEEDS=40` | the sense-margin mismatch run at its rows' corners |
| `make seq` | the sequencer's kit-cell netlist from rtl/lst_seq.sv (Yosys) |
| `make model` | the real-number model in Icarus: a demo bench wakes it, writes two words, reads them back before and after a power-down, prints the access and wake-up times and PASS or FAIL |
| `signoff sim signoff/least.toml model --corner C` | the model bench at one corner (tb/model/run.tcl): the one-column read path and the bias block simulated at that corner give the model's parameters, the model runs in Icarus with them, and a short transistor read of the macro (wake-up, then six reads) gives the reference; prints the parameters, the access of each polarity from both and access_error_pct |
| `make logic` | the sequencer's self-checking bench and reset test around the model in Icarus (the logic bench), printing failures and reset_unknowns |
| `make netlists` | the typed-out netlists (row decoder, macro top level) and bench stimuli |
| `make layout` | the column's GDS from layout/column.tcl (Magic), in build/layout |
| `make drc`, `make lvs` | signoff's DRC (KLayout deck and Magic's full rules) and LVS of the drawn column |
| `make pex` | the column's extracted netlist (capacitance only), build/extracted/lst_column.spice |
| `make column-png` | doc/column.png from the drawn GDS (KLayout) |
| `make flow` | `tclsh flow/run.tcl`: the sequencer through the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, sky130hd, flow/config.mk and flow/constraint.sdc) to a routed block in build/flow, about a minute on two cores; prints its route violations, derate and slack at the kit's slow and fast libraries (the bench `flow`) |
| `make crossings` | each block's shortest bench at the range crossings that the locked corners leave out (signoff/crossings.toml), once, outside CI |
| `make datasheet` | the datasheet's plots (doc/read.png, psr.png, wake.png, margin.png, loop.png, access.png), each from a fresh `signoff sim` of its bench in build/datasheet, three runs at a time (`SHEET_JOBS`), drawn by tools/plot_datasheet.tcl with gnuplot (Debian's gnuplot-nox, which the target installs with apt-get when `gnuplot` is missing), and doc/column.png (`make column-png`); outside CI, about 25 minutes on a clean clone of commit 2ff5d0e |
| `make psr-sweep` | the long supply-ripple sweep of the psr bench (1 to 500 MHz, 100 and 200 mV, tt and ss, extracted column) through its deck parameters ripple_amp and ripple_period, with its table from tools/psr_sweep.tcl in build/psr-sweep/table.md; outside CI |
| `python3 tools/results_table.py REPORT COMMIT 'COMMAND'` | the results table below, from a whole run's build/signoff/least/report.json |

A macro-scale transient holds about 4 GB, so `make test` runs five simulations at a time
(`JOBS`).

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file, each a hand-written subcircuit, except lst_rowdec.sp, lst_macro.sp and lst_seq.sp, which are generated (each says so on its first line) |
| rtl/ | the sequencer and its synthesis script |
| model/ | the real-number SystemVerilog model of the macro, which instantiates rtl/lst_seq.sv, and its demo bench |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, per-corner report step and the script that runs it and reads its figures |
| tb/ | the benches, one plain ngspice deck each; tb/stim/ holds their generated stimuli; tb/blocks/ the block decks used while sizing; tb/logic/ the sequencer's Icarus benches and their command (run.tcl); tb/model/ the model bench's decks, the model's read bench and its command (run.tcl) |
| tools/ | the generators of the typed-out netlists and stimuli, the column plot, the datasheet's plots (Tcl driving gnuplot) and the psr sweep's table |
| layout/ | the Magic script that draws the column |
| signoff/ | the configurations (least.toml for the macro, column.toml for the drawn column), the byte copy of the locked limits, and the pending list |
| doc/ | datasheet and its plots (PNG), design failures (failures.md) and the review table (design_review.rst) |
