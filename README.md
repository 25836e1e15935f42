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
| IBIAS | in | 10 uA sunk from the pin; the pin is opened in power-down |

## Results

The table below is still the first cut's whole run; since then the column is drawn and every
macro bench simulates it extracted, and the figures of those runs so far stand in the design
review table and the design failures (doc/), each with its command and commit. The next whole
run replaces the table through tools/results_table.py.

Every figure below is from the schematic (no layout is drawn yet, so no row is extracted and
no model exists yet), made by `.ci/run` (`make test`, which runs `signoff run signoff/least.toml`)
on a clean clone of commit 1f77367, on 8 cores with five simulations at a time. That run took
30.8 minutes of wall time (1849 s) and ended SIGNOFF OPEN. "Worst at" names the corner of the
worst figure; the range covers every corner or sample of the row. Rows not met or not built
stand in signoff/pending with their reasons.

| row | about | figure | limit | worst at | status |
|---|---|---|---|---|---|
| function_tt | whole macro on transistors, checkerboard and inverse written then read, typical corner | 0 bits | at most 0 bits | tt_1v80_27 | met on the schematic |
| pattern_errors | pattern test, zero bit errors at every corner (transistors) | 0 bits | at most 0 bits | tt_1v80_27 | met on the schematic |
| read_access_ns | read access, clock to valid Q, worst bit and read, extracted column in the macro | 4.4416 ns (2.988 to 4.4416) | at most 10 ns | ss_1v62_m40 | met on the schematic |
| read_access_stretch_ns | stretch: read access at the worst corner (extracted) | 4.4416 ns (2.988 to 4.4416) | at most 6 ns | ss_1v62_m40 | met on the schematic (stretch) |
| margin1_mean_ua | read-1 current minus reference, mean of 40 seeds | 3.4726 uA (3.4726 to 7.6421) | at least 0 uA | ss_1v62_m40 temp=85, mean of 40 samples | met on the schematic |
| margin1_sigma_over_mean | read-1 margin: sigma/mean at most 0.2, so the mean exceeds 5 sigma | 0.18606 (0.10603 to 0.18606) | at most 0.2  | ss_1v62_m40 temp=85, sigma/mean of 40 samples | met on the schematic |
| margin0_mean_ua | reference minus read-0 leakage, mean of 40 seeds | 5.8605 uA | at least 0 uA | ff_1v98_85, mean of 40 samples | met on the schematic |
| margin0_sigma_over_mean | read-0 margin: sigma/mean at most 0.2, so the mean exceeds 5 sigma | 0.10581 | at most 0.2  | ff_1v98_85, sigma/mean of 40 samples | met on the schematic |
| psr_errors | reads under 100 mV pk-pk supply ripple at 100 MHz (extracted) | 0 bits | at most 0 bits | tt_1v80_27 | met on the schematic |
| psr_access_slowdown_pct | access under ripple against a quiet supply at the ripple's mean | 10.589 % (7.3754 to 10.589) | at most 15 % | tt_1v80_27 | met on the schematic |
| psr_vb_ripple_mv | peak-to-peak movement of the FVF bias node VB under ripple | 94.573 mV (84.411 to 94.573) | at most 10 mV | tt_1v80_27 | missed on the schematic |
| wake_ns | PD release to the first correct read, sequencer acting (transistors) | 169 ns | at most 200 ns | tt_1v80_27 | met on the schematic |
| bias_startup_ns | start-up: VB within 5 mV of its final value after PD release, from its power-down state | 179 ns | at most 200 ns | tt_1v80_27 | met on the schematic |
| pd_current_ua | macro current in power-down with data retained, sequencer excluded (transistors) | 0.12383 uA | at most 2 uA | ff_1v98_85 | met on the schematic |
| pd_current_stretch_ua | stretch: power-down current at the fast corner, 85 C | 0.12383 uA | at most 1 uA | ff_1v98_85 | met on the schematic (stretch) |
| pd_retention_errors | data read back after power-down, at every corner (transistors) | 0 bits | at most 0 bits | tt_1v80_27 | met on the schematic |
| active_power_mw | alternating read and write at 50 MHz (transistors) | 1.7856 mW | at most 3 mW | tt_1v80_27 | met on the schematic |
| fvf_phase_margin_deg | phase margin of the FVF loop with the read bitline at its input, every corner | 66.073 deg (66.073 to 72.162) | at least 45 deg | ss_1v62_m40 | met on the schematic |
| column_area_um2 | area of the drawn sense column | none | no limit um2 | - | not measured (stretch) |
| model_access_error_pct | model against the transistor macro on read access time, same corner | none | at most 10 % | - | not measured |
| logic_bench_failures | self-checking bench of the sequencer around the model | none | at most 0  | - | not measured |
| logic_reset_unknowns | outputs unknown after reset in Icarus | none | at most 0  | - | not measured |
| flow_route_violations | detailed-route violations of the sequencer through OpenROAD with sky130_fd_sc_hd | none | at most 0  | - | not measured |
| flow_derate_pct | on-chip-variation derate applied to the slack below | none | at least 5 % | - | not measured |
| flow_setup_slack_slow_ns | setup slack at the slow corner, 5% derate | none | at least 0 ns | - | not measured |
| flow_hold_slack_slow_ns | hold slack at the slow corner, 5% derate | none | at least 0 ns | - | not measured |
| flow_setup_slack_fast_ns | setup slack at the fast corner, 5% derate | none | at least 0 ns | - | not measured |
| flow_hold_slack_fast_ns | hold slack at the fast corner, 5% derate | none | at least 0 ns | - | not measured |
| power_bit_errors | rows one address bit apart written and read back alternately: no stale wordline | 0 bits | at most 0 bits | tt_1v80_27 | met on the schematic |
| q_single_edge | Q changes once per read and holds between strobes | 0 edges | at most 0 edges | tt_1v80_27 | met on the schematic |
| strobe_slack_ns | every read-1 decision made before the sense strobe | 0.486 ns (0.486 to 1.308) | at least 0 ns | ff_1v98_85 | met on the schematic |
| pd_wordline_samples | no wordline clock while in power-down with the clock and inputs running | 0 samples | at most 0 samples | tt_1v80_27 | met on the schematic |
| pd_pin_current_ua | the IBIAS pin is opened in power-down | 0.00033714 uA (0.00017337 to 0.00033714) | at most 0.01 uA | sf_1v62_85 | met on the schematic |
| park_high_samples | clock parked low five cycles after PD rises: bias, clock enable, wordlines and Q all low | 0 samples | at most 0 samples | ff_1v98_85 | met on the schematic |
| park_settled_current_ua | power-down current after 1 ms with the clock parked, from the settled state | 0.052936 uA | at most 2 uA | ff_1v98_85 | met on the schematic |
| wake_wrong_reads | every read accepted with RDY high after wake-up is correct | 0 reads | at most 0 reads | tt_1v80_27 | met on the schematic |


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
| `make netlists` | the typed-out netlists (row decoder, macro top level) and bench stimuli |
| `make layout` | the column's GDS from layout/column.tcl (Magic), in build/layout |
| `make drc`, `make lvs` | signoff's DRC (KLayout deck and Magic's full rules) and LVS of the drawn column |
| `make pex` | the column's extracted netlist (capacitance only), build/extracted/lst_column.spice |
| `make column-png` | doc/column.png from the drawn GDS (KLayout) |
| `make crossings` | each block's shortest bench at the range crossings that the locked corners leave out (signoff/crossings.toml), once, outside CI |
| `python3 tools/results_table.py REPORT COMMIT 'COMMAND'` | the results table below, from a whole run's build/signoff/least/report.json |

A macro-scale transient holds about 4 GB, so `make test` runs five simulations at a time
(`JOBS`).

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file, each a hand-written subcircuit, except lst_rowdec.sp, lst_macro.sp and lst_seq.sp, which are generated (each says so on its first line) |
| rtl/ | the sequencer and its synthesis script |
| tb/ | the benches, one plain ngspice deck each; tb/stim/ holds their generated stimuli; tb/blocks/ the block decks used while sizing |
| tools/ | the generators of the typed-out netlists and stimuli, and the column plot |
| layout/ | the Magic script that draws the column |
| signoff/ | the configurations (least.toml for the macro, column.toml for the drawn column), the byte copy of the locked limits, and the pending list |
| doc/ | datasheet, design failures (failures.md) and the review table (design_review.rst) |
