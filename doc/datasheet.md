# LEAST datasheet

LEAST is a 16-word by 16-bit SRAM hard macro on SKY130 with one read/write port, 8T cells and a
current-mode read. It runs from 1.62 to 1.98 V and from -40 to 85 C on nfet_01v8, pfet_01v8 and
nfet_01v8_lvt, with a power-down that keeps the array powered and its data, and a power-mode
sequencer (kit cells from sky130_fd_sc_hd) that raises RDY once the bias is back.

LEAST stores 16 words of 16 bits in 8T cells and reads them in current mode. A read raises one
read wordline; each cell storing 1 sinks its read current I_read from the read bitline RBL,
which the column's FVF comparator holds at about 0.3 V. The replica reference sources I_read/2
into every RBL, so the comparator sees +I_read/2 on a 1 and -I_read/2 on a 0, and its output
goes high on a 1. A dummy column, holding 1 on a dummy wordline loaded like a row, fires the
sense strobe SE a margin after its own decision, and the data-out latches capture at SE. The
dummy column is an instance of the drawn data column itself (every cell holding 1 through its
held-open write port), so its bitline and comparator carry the data columns' extracted wiring.
The margin is four delay stages, the second one's rising edge starved by a 3 uA source from a
filtered copy of PBIAS, so it goes as C V_DD / I_B and is longest at the fast, high-supply
corner. At slow transistors, 1.62 V and 85 C the decisions spread most. Under mismatch a
column's read-1 decision can come after SE there, and Q, whose latch is transparent while SE is
high, follows it late. Over 40 mismatch samples the least time from a
column's read-1 decision to SE is 0.352 ns at ff_1v98_85, 0.469 ns at sf_1v62_85 and 0.697 ns
at ss_1v62_m40 (strobe bench, extracted column, commits f574df4 and 4ba4ef7, the earlier VB
bias); the whole run on commit a504caf gave 0.402, 0.383 and 0.582 ns. With the 40 uA bias and
the loads of the 14 um pitch the whole run on commit d69cbdb gives 0.817 ns at ff_1v98_85, 0.793 ns
at sf_1v62_85 and 0.919 ns at ss_1v62_m40 (table below), at the corners named.

A write drives the write bitlines WBL and WBLB of every column from the latched data through the
write drivers and raises one write wordline. The comparator's bias node VB comes from a cascode
of a diode-connected MB driving MB1 and MB2 in place of a resistor, so VB stays put while the
supply moves (section "Cascode VB bias").

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | array and periphery |
| VDDL | supply | the sequencer alone, so the power-down current of VDD excludes it |
| CLK | in | 50 MHz nominal, high for at least 10 ns: SE fires only while CLK is high, and at slow transistors, 1.62 V and 85 C a shorter high phase can leave a read without a strobe; must run at least five cycles after PD rises, after which it may stop low, and must run while waking |
| RST_N | in | asynchronous power-on reset of the sequencer: low until VDD and VDDL are up, and low again after any VDD dip; holds the bias off while low |
| CE, WE, A[3:0], D[15:0] | in | taken while CLK is low and latched at CLK rise; held 1.0 ns after the rise |
| Q[15:0] | out | changes once per read, t_acc after CLK rise, held until the next read's strobe; low in power-down |
| PD | in | 1: power-down with data kept; entry and release pass the sequencer's synchroniser; either level at power-on |
| RDY | out | 1: accesses are accepted; accesses with RDY = 0 are ignored |
| IBIAS | in | 40 uA sunk from the pin; the pin is opened in power-down |

## Timing

The figures are from the whole run on commit d69cbdb (`.ci/run`, which runs `make test`, on a clean
clone). Access, wake-up and start-up are on the extracted column in the macro, the hold on the
control block's schematic. The macro bench steps under about 0.15 ns over each read (a tick source
in its stimulus with a corner every 0.4 ns, within 0.05 ns of 0.1 ns steps); runs before commit
4215314 stepped 0.5 ns throughout and read the access about 0.5 ns short (Design failures, "Macro
bench's access: time points over each read").

| parameter | value | note |
|---|---|---|
| clock | 50 MHz nominal, high for at least 10 ns | SE fires only while CLK is high, and at slow transistors, 1.62 V and 85 C a shorter high phase can leave a read without a strobe; the access runs in the high phase |
| setup of CE, WE, A, D to CLK rise | inputs taken while CLK is low | the benches change inputs 7 ns ahead of the rise |
| hold after CLK rise | 1.0 ns | the hold bench (tb/hold.sp) changes every input 1.0 ns after the rise and no change is taken at any corner; the least margin to the stated 1.0 ns is 0.61 ns at sf_1v62_85, so the latest input change still taken comes 0.39 ns after the rise |
| read access, CLK rise to Q | 6.92 ns at most over the five corners below, at fs_1v62_m40, in the macro bench; slow transistors at 1.62 V and 85 C, inside the operating range and not among them, read slower | the specification's limit is 10 ns at every corner, its stretch 6 ns; each corner's figure is in the table below |
| Q hold | until the next read's strobe | Q changes once per read |
| wake-up, PD release to the first correct read | 165.7 ns at most, at fs_1v62_m40 | limit 200 ns; RDY rises after the release is synchronised, three counted cycles and BOK; wake bench at each corner |
| bias start-up, VB within 5 mV of its flat final value after PD release | 130.1 ns at most, at sf_1v62_85 | limit 200 ns; 92.6 to 130.1 ns at the five corners with the 40 uA pin current (wake bench); reads after RDY are correct at every corner |
| power-down entry | CLK must run at least five cycles after PD rises, then may stop low | bias and clock enable drop at the falling edge after the fourth rising edge |
| power-on | RST_N low while VDD and VDDL come up and at least 5 ns after; PD at either level; a VDD dip needs a new reset, since the bias-good flag can set itself during a VDD ramp with the bias on (review finding A15, open) | reset holds the bias off, so the bias starts as in a wake-up once RST_N and PD allow; the start-up bench ramps the supplies over 20 ns and raises RST_N 5 ns later |

## Power-mode sequence

The sequencer (rtl/lst_seq.sv) takes PD and BOK through two-flop synchronisers, changes state
at CLK rise and moves its outputs at the falling edge after it, so the control block's input
latches, which close at the rise, see EN and CKEN steady. Counted in CLK rises, with PD first
taken at rise k (high) or j (low):

| event | outputs |
|---|---|
| PD entry from ready | EN and RDY fall after rise k+2; the access taken at rise k+2 completes; CKEN and BIAS_EN fall after rise k+3 |
| PD entry during the wake count | CKEN and BIAS_EN fall after rise k+2; RDY never rose |
| PD release | BIAS_EN rises at once; CKEN rises after rise j+2, and no sooner than one cycle after it fell |
| ready | RDY rises after the rise N_WAKE + 1 = 4 rises after CKEN rose, and no sooner than two rises after the first rise that takes BOK high |
| PD pulse that no CLK rise takes | ignored; BIAS_EN alone follows PD |
| PD pulse that one CLK rise takes | the whole sequence: EN and RDY fall, CKEN is low for one cycle (the bias stays on), the wake count, RDY |
| clock stopped low in power-down | nothing moves; a release while it is stopped raises BIAS_EN and BOK, and the count starts with the clock |
| RST_N low | BIAS_EN, CKEN, EN and RDY low at once, Q low; after the release a whole wake-up |
| pin current lost while ready | BOK holds itself and RDY stays high; the model answers X to reads until the bias has had T_BIAS_NS with the pin back |

The logic bench (tb/logic/seq_tb.sv) checks these latencies exactly over 37 sequences: PD
raised at 17 phases of the cycle (a write in flight at each) and released at as many, pulses
shorter than the synchroniser at both levels, releases taken during the drain cycle, BOK late,
absent and under 20 uA (half the nominal, the model's threshold), the pin lost while ready, PD in the wake count, the clock parked five
cycles after PD with the inputs toggling, RST_N at four phases and in the wake count and drain
cycle, and 150 random PD and RST_N pulses, with an access every cycle and every word read back
after each wake-up. Always on, it checks that RDY rises only with BOK taken at the last three
rises and after the counted cycles, that RDY is EN, that EN implies CKEN and CKEN implies
BIAS_EN, that EN and CKEN move only at a CLK fall or with RST_N low, that CKEN closes only after
a rise with EN low, that Q is low with the clock gate closed and moves once a read at its
access time, that accesses with RDY low change nothing (reads answer X in the model) and that
no sequencer output is unknown out of reset. The reset test (tb/logic/reset_tb.sv) starts every
input unknown, asserts RST_N, starts the clock from unknown, and counts each unknown on the
sequencer's outputs and on RDY and Q on a 0.5 ns grid and at each change, through two resets
and wake-ups; each run also checks that the test counts unknowns when PD is left unknown.

| figure | value | run |
|---|---|---|
| logic bench failures | 0 | `signoff sim signoff/least.toml logic -j 1 --out build/logicsim`, commit fab5107; row at tt_1v80_27, Icarus on the RTL and the model (no corner bears on it) |
| reset test unknowns | 0 | the same run |
| logic bench failures with the planted fault seq_one_stage | 132 | the same command in a copy of commit fab5107 with tests/faults/seq_one_stage.patch applied |

## Electrical characteristics

Each figure below is from the whole run on commit d69cbdb (`.ci/run`, which runs `make test`, on a
clean clone), at each corner that its row of the specification names. "Extracted" means the bench
holds the drawn column as extracted (capacitance only) with every other block as its schematic
netlist; "schematic" means the bench holds no drawn block. The macro and model benches step under
about 0.15 ns over each read (tick corners every 0.4 ns) and up to 2 ns between reads. Except the
two model rows, no figure here is from the model. The README's results table lists every row with
its limit, worst corner and status.

| figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | sf_1v62_85 | fs_1v62_m40 | limit | source |
|---|---|---|---|---|---|---|---|
| read access, CLK rise to Q, worst bit and read, macro bench (ns) | 6.33 | 6.70 | 6.04 | 6.55 | 6.92 | at most 10 (stretch 6) | extracted |
| read access, worst polarity over six reads after wake-up, model bench's transistor read (ns) | 6.18 | 6.51 | 5.86 | 6.39 | 6.77 | at most 10 | extracted |
| bit errors, checkerboard and its inverse | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| last read-1 decision to SE (ns) | 1.29 | 1.46 | 1.32 | 1.37 | 1.34 | at least 0 | extracted |
| least decision to SE over 40 mismatch samples, at 0.1 ns steps, at the corners named; it is negative at slow transistors, 1.62 V and 85 C (ns) | | 0.919 | 0.817 | 0.793 | | at least 0 | extracted |
| wake-up, PD release to the first correct read (ns) | 164.5 | 165.2 | 164.4 | 165.2 | 165.7 | at most 200 | extracted |
| VB within 5 mV of its flat final value after PD release (ns) | 107.0 | 128.0 | 92.6 | 130.1 | 118.1 | at most 200 | extracted |
| data read back after power-down (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| IBIAS pin current in power-down (nA) | 2.3 | 2.4 | 2.1 | 2.8 | 2.2 | at most 10 | extracted |
| FVF loop phase margin, worse of a read of 1 and of 0 (degrees) | 58.0 | 55.2 | 62.2 | 59.6 | 56.0 | at least 45 | schematic with the drawn column's extracted wiring lumped |
| input hold margin to the stated 1.0 ns (ns) | 0.70 | 0.63 | 0.79 | 0.61 | 0.70 | at least 0.3 | schematic |
| bit errors under 100 mV of ripple at 100 MHz | 0 | 0 | | | | 0 | extracted |
| access under that ripple against a quiet supply (% slower) | 8.39 | 7.11 | | | | at most 15 | extracted, ripple from power-on |
| VB under that ripple, peak-to-peak, whole periods from 200 ns after release (mV) | 8.50 | 9.02 | | | | at most 10 | extracted |
| read-1 margin, mean of 40 samples (uA) | | 7.19 at -40 C, 3.11 at 85 C | | | | above 0 | extracted |
| read-1 margin, sigma/mean | | 0.098 at -40 C, 0.169 at 85 C | | | | at most 0.2 | extracted |
| read-0 margin, mean of 40 samples (uA) | | | 5.42 | | | above 0 | extracted |
| read-0 margin, sigma/mean | | | 0.103 | | | at most 0.2 | extracted |
| power-down current, data kept, sequencer excluded, mean over 500 to 1250 ns (uA) | | | 0.4745 | | | at most 2 (stretch 1) | extracted, still falling (Design failures, "Power-down current still falling in the pd bench's window") |
| power-down current 1 ms after the clock stops (uA) | | | 0.0985 | | | at most 2 | extracted |
| active power, read and write alternating at 50 MHz (mW) | 2.06 | | | | | at most 3 | extracted |
| read access, model, Q rising / falling (ns) | 6.14 / 6.12 | 6.46 / 6.40 | 5.79 / 5.79 | 6.27 / 6.23 | 6.71 / 6.67 | | model |
| model against transistors on read access, worse polarity (%) | 0.62 | 0.78 | 1.15 | 2.23 | 1.01 | at most 10 | model and extracted |

The read-1 margin is the read-1 current less the reference, and the read-0 margin the reference
less the leakage of the 15 unselected cells. A margin whose mean is above zero with a
sigma/mean of at most 0.2 exceeds 5 sigma of its spread, as the specification asks.

## Operating point

Awake and idle with the reference injected, from the block deck tb/blocks/sense_read.sp
(column, replica and bias input) run with `signoff sim` at each corner on commit 9889f5d,
before the pin isolation of the bias input was lowered from about 30 kohm to 4 kohm, which
moves the two start-up rows. Schematic.

| quantity | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | sf_1v62_85 | fs_1v62_m40 |
|---|---|---|---|---|---|
| VB (V) | 1.15 | 1.25 | 1.06 | 1.10 | 1.19 |
| RBL (V) | 0.320 | 0.367 | 0.278 | 0.330 | 0.307 |
| node A (V) | 0.795 | 0.829 | 0.770 | 0.738 | 0.841 |
| node Y (V) | 0.351 | 0.383 | 0.330 | 0.380 | 0.326 |
| PBIAS (V) | 0.614 | 0.329 | 0.881 | 0.471 | 0.387 |
| REFP (V) | 0.568 | 0.272 | 0.850 | 0.453 | 0.342 |
| I_B (uA) | 14.7 | 13.9 | 16.1 | 14.2 | 14.0 |
| I_read (uA) | 13.2 | 14.7 | 12.0 | 9.97 | 13.8 |
| reference (uA) | 6.86 | 7.40 | 6.45 | 5.13 | 7.11 |
| read-1 sense delay, RWL to OUT (ns) | 2.30 | 2.31 | 2.39 | 2.46 | 2.34 |
| BOK after bias enable (ns) | 66.7 | 87.9 | 49.3 | 70.6 | 80.6 |
| VB within 5 mV after bias enable (ns) | 53.6 | 80.0 | 42.9 | 66.0 | 75.6 |

M1 carries I_B - I_net, so I_B stays above I_read/2 at every corner with margin (at ff,
16.1 uA against 6.0 uA). At ss_1v62_m40, M5 has 0.28 V across it against a saturation
voltage of 0.14 V, measured before the cascode devices were body-tied, which lowered VB by
about 0.1 V and so widened M5's margin.

## Plots

`make datasheet` draws these from fresh runs of their benches with tools/plot_datasheet.tcl and
gnuplot, each run as `signoff sim signoff/least.toml BENCH --corner C -j 1 --out
build/datasheet/BENCH-C`, and the drawn column with `make column-png`. The plots below are from
one `make datasheet` on a clean clone of commit 2ff5d0e (13 runs, each exited 0, about 25
minutes at three runs at a time), whose cells, drawing and stimuli are those of commit a504caf.
Each image's title names its run.

![Read path](read.png)

A read of word 0 (column 0 holds 1) at the rise at 50 ns and of word 1 (holds 0) at 70 ns, from
the model bench's one-column copy of the read path (tb/model/slice.sp) at tt_1v80_27,
`signoff sim signoff/least.toml model --corner tt_1v80_27 -j 1`, extracted column. The bench
printed 0.41 ns from CLK to the read wordline, 4.04 ns from the wordline to the comparator's
decision, 1.40 ns from the dummy column's decision to SE and 0.28 ns from SE to a rising Q.
The FVF holds RBL at 0.31 V; the read of 1 pulls it down 35 mV for about 2 ns, and the wordline
edges couple into it.

![Supply ripple at 100 MHz](psr.png)

VDD and VB of column 0 under the specification's ripple (100 mV peak-to-peak at 100 MHz, 200 ps
edges, from power-on, so the bias wakes under it) and VB on a quiet supply at the ripple's mean,
`signoff sim signoff/least.toml psr --corner tt_1v80_27 -j 1` on commit 3965c45, extracted
column. VB moves 8.43 mV peak-to-peak over the whole ripple periods from 260.4 to 430.4 ns, and
the access is 7.83 % slower than on the quiet supply.

![Wake-up](wake.png)

PD released at 51 ns, BOK at 135 ns, RDY at 200 ns, and VB of column 0, `signoff sim
signoff/least.toml wake --corner tt_1v80_27 -j 1` with the cells of commit 380724b (40 uA pin
current), extracted column, its figures printed by the measurement of commit 3965c45. The first
correct read comes 164.3 ns after the release and VB is within 5 mV of its flat final value
107.5 ns after it; the final value is the mean over the run's last quarter, which drifts by
0.004 mV.

![Sense margin](margin.png)

The sense margins of 40 mismatch samples at each of the rows' conditions (read-1 at
ss_1v62_m40 at -40 and 85 C, read-0 at ff_1v98_85), `signoff sim signoff/least.toml margin -j 1
--out build/datasheet/margin`, extracted column. Read-1 at ss_1v62_m40, 85 C has the smallest
mean, 3.14 uA with a sigma of 0.49 uA.

![FVF loop gain](loop.png)

The FVF loop's gain and phase, opened at node A, in a read of 1 and of 0 at each corner,
`signoff sim signoff/least.toml loop --corner C -j 1`, schematic devices with the drawn column's
extracted wiring lumped on RBL, node A, node Y and VB (section "FVF loop with the drawn
wiring"). The read of 0 has the smaller margin at every corner, 55.2 degrees at ss_1v62_m40.

![Read access, transistors and model](access.png)

Read access of the model bench's transistor read (0.2 ns steps) and of the model with the
parameters of the same run, at each corner, `signoff sim signoff/least.toml model --corner C -j
1`, extracted column in the macro. Model and transistors lie 1.24 % (fs_1v62_m40) to 3.05 %
(sf_1v62_85) apart; the transistors' worst access is 6.79 ns at fs_1v62_m40, the same figures as
the model bench's five runs in the whole run on commit fed6c5c.

## Supply-ripple sweep

`make psr-sweep` runs the psr bench (tb/psr.sp) with the extracted column in the macro at
tt_1v80_27 and ss_1v62_m40, outside CI, with the ripple set through the deck's parameters
ripple_amp and ripple_period:

    signoff sim signoff/least.toml psr --corner tt_1v80_27,ss_1v62_m40 --at ripple_amp=0.1 --at ripple_period=1e-6,1e-7,1e-8,2e-9 -j 3 --out build/psr-sweep/100mv
    signoff sim signoff/least.toml psr --corner tt_1v80_27,ss_1v62_m40 --at ripple_amp=0.2 --at ripple_period=1e-8,2e-9 -j 3 --out build/psr-sweep/200mv

Each run is a pair of transients. In the first the supply source steps between vdd and vdd +
ripple_amp from power-on, with 200 ps edges, so the bias wakes under it after the PD release at
51 ns, and column 0 is read eight times (CLK rises from 258 ns to 428 ns, 21.25 ns apart); in the
second the supply sits at vdd + ripple_amp/2. The bench prints the bit errors, VB's
peak-to-peak movement over the whole ripple periods that lie between 200 ns after the release
and the end of the reads, VB's movement on the quiet supply over the same window, and the
access time under ripple against the quiet run. A 1 us period leaves no whole period in that
window, so the 1 MHz point gives no VB figure and the sweep's table says so.

The specification binds the three limits (no bit error, VB within 10 mV peak-to-peak, access at
most 15 % slower) at 100 MHz and 100 mV alone. The other points are held to the same limits
here to show where they stop holding, and a point outside them is marked, not a missed row.

The table below is from the earlier bench and bias: the ripple started at 240.3 ns, after the
wake-up, VB was taken from 265 to 435 ns, and the pin current was 10 uA. Its VB figures hold the
bias's wake-up tail and the 50 mV step of the supply's mean at the ripple's onset, so they
overstate the ripple. The sweep has not been rerun with the present bench and the 40 uA bias;
at 100 MHz and 100 mV the present bench's figures are in the table of figures above.
Commit 592122a (tb/psr.sp as at 09f694f), `make psr-sweep`: 12 runs, three at a time, 59 minutes
of wall time and 139 CPU-minutes, 10 to 13 minutes a run. The same target on a clean clone of
commit c386b2d gave the same table, figure for figure, in 58 minutes. Table from
tools/psr_sweep.tcl:

| corner | ripple (MHz) | amplitude (mV) | bit errors | VB pk-pk (mV) | access slowdown (%) | access under ripple (ns) | access quiet (ns) | against the limits |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 1 | 100 | 0 | 6.24 | -4.94 | 6.047 | 6.361 | within |
| tt_1v80_27 | 10 | 100 | 0 | 15.74 | 5.04 | 6.682 | 6.361 | misses: VB over 10 mV |
| tt_1v80_27 | 100 | 100 | 0 | 9.15 | 3.78 | 6.602 | 6.361 | within |
| tt_1v80_27 | 500 | 100 | 0 | 6.73 | -1.34 | 6.276 | 6.361 | within |
| tt_1v80_27 | 100 | 200 | 0 | 23.05 | 13.68 | 7.121 | 6.265 | misses: VB over 10 mV |
| tt_1v80_27 | 500 | 200 | 0 | 19.29 | 1.45 | 6.355 | 6.265 | misses: VB over 10 mV |
| ss_1v62_m40 | 1 | 100 | 0 | 5.60 | -4.83 | 6.204 | 6.519 | within |
| ss_1v62_m40 | 10 | 100 | 0 | 16.19 | 5.00 | 6.845 | 6.519 | misses: VB over 10 mV |
| ss_1v62_m40 | 100 | 100 | 0 | 9.48 | 7.80 | 7.027 | 6.519 | within |
| ss_1v62_m40 | 500 | 100 | 0 | 6.65 | -0.46 | 6.489 | 6.519 | within |
| ss_1v62_m40 | 100 | 200 | 0 | 23.43 | 16.82 | 7.324 | 6.269 | misses: VB over 10 mV; access over 15 % slower |
| ss_1v62_m40 | 500 | 200 | 0 | 20.01 | 3.06 | 6.461 | 6.269 | misses: VB over 10 mV |

The 500 MHz wave has a 2 ns period with the same 200 ps edges, so it is a trapezoid with flats
of 0.8 ns. At 1 MHz the supply steps up at 240.3 ns and stays high for the rest of the run, so
the eight reads see a supply step of ripple_amp and no ripple. Their access is faster than the
quiet run's because the supply stays ripple_amp/2 above it, and VB's figure is the end of its
settling after the step. At 10 MHz the reads span 1.7 periods, so each read sees a supply that
has been steady for tens of nanoseconds at vdd or at vdd + ripple_amp.

VB follows slow supply changes. In the 1 MHz runs it rises 13 mV within 25 ns of the 100 mV
step and is still 9 mV above its earlier level at 435 ns, at both corners, and under a 10 MHz
ripple of 100 mV it moves 15.7 mV (tt) and 16.2 mV (ss) peak-to-peak. Its decoupling to VSS
(96 um2 of gate) holds it within 10 mV under 100 mV at 100 and 500 MHz. The bench's VB figure
also holds the drift of VB's mean after the ripple starts, since the ripple's mean lies
ripple_amp/2 above the supply before it. Over the last 20 ns of each rippled run (415 to 435 ns,
read from the runs' waveforms) VB moves 7.7 mV (tt) and 8.5 mV (ss) at 100 MHz and 100 mV, 14.4
and 15.6 mV at 100 MHz and 200 mV, and 8.2 and 8.6 mV at 500 MHz and 200 mV,
so most of the 19 to 20 mV printed at 500 MHz and 200 mV is that drift. No point gave a bit
error. The access slowdown exceeds 15 % only at ss_1v62_m40 under 200 mV at 100 MHz (16.8 %).

## Cascode VB bias

VB is the source of MB1, whose gate VG comes from the diode MB. MB2, the matching cascode on the
node-Y side, takes its gate VG2 from a twin diode MB_2 with its own source and triode nfet, so the
swing of node Y in a read never reaches MB1's gate. The swing limits of Y are followers from the
twin branch: Y stays between about 0.3 V and 0.18 to 0.22 V under VC, and M7 trips midway. VB is
decoupled to VSS only (96 um2 of gate). MB, MB_2, MB1 and MB2 are pfets, each in its own n-well
tied to its source; with the wells at VDD the body effect carried about 0.2 of every supply step
into VB.

Under 100 mV of ripple at 100 MHz while column 0 reads 1 and 0 in turn, VB moves 7.18 mV
peak-to-peak at tt_1v80_27 and 7.94 mV at ss_1v62_m40 in the psr bench (`signoff sim
signoff/least.toml psr --corner tt_1v80_27 -j 2` and the same at ss_1v62_m40, schematic, commit
fb759e3), against 94.6 mV in the first cut. The read access under ripple is 2.8 % (tt) and 4.3 %
(ss) slower than on a quiet supply at the ripple's mean. With the drawn column extracted the
whole run on commit a504caf gives 9.15 and 9.48 mV, and 3.78 and 7.80 %.

## Range crossings

Of the crossings that the locked corners leave out, these three were run. Each block's
shortest bench ran once at each, with the resistor and capacitor corner opposite to the
transistors' (signoff/crossings.toml; `make crossings`, which runs `signoff sim
signoff/crossings.toml BENCH --corner C --samples 0` for each), outside CI. Column figures
are on the extracted column, the hold bench on the schematic control block and the loop bench
on schematic devices with the drawn column's wiring lumped; every run is on commit 1a3482e,
each with `-j 1`.

| bench, figure | ss_1v62_m40_rclow | ff_1v62_85_rchigh | ff_1v98_m40_rchigh |
|---|---|---|---|
| hold: inputs taken 1.0 ns after CLK rise | 0 | 0 | 0 |
| hold: margin to the stated 1.0 ns (ns) | 0.627 | 0.698 | 0.801 |
| margin: read-1, read-0 (uA) | 7.25, 7.26 | 4.78, 4.33 | 12.6, 12.9 |
| loop: phase margin, read of 1 and of 0 (degrees) | 71.9, 55.2 | 71.6, 62.1 | 87.5, 53.8 |
| loop: DC gain in a read of 1 (dB) | 45.5 | 42.3 | 24.8 |
| strobe: decision to SE without mismatch (ns) | 1.49 | 1.35 | 1.25 |

Fast and cold at 1.98 V is the crossing that stands out. The read current is at its largest
there, so in a read of 1 M1 carries I_B - I_read/2 close to nothing: the loop's gain in a read
of 1 falls to 24.8 dB and its unity-gain frequency to 35 MHz. The read of 0 has the least phase
margin of any corner there, 53.8 degrees. Both margins are the largest of any corner, 12.6 uA
for a read of 1 and 12.9 uA for a read of 0, each the mean of the flip on the rising and the
falling side of the margin bench's ramp (-6 to 30 uA), which flips the comparator at 15.2 and
9.9 uA added current on the read-1 column. The strobe has 1.25 ns of slack there.

## Area

Only the sense column is drawn so far. Its bounding box is 4618.7 um2 (column_area_um2, drawn
layout, the whole run on commit a504caf), at a pitch of 14.0 um and 334.69 um tall. The row
decoder, control, timing, bias, replica, data-out and sequencer blocks are not drawn, so the
macro's area is not known yet.

## Column layout

![Drawn column](column.png)

The column (lst_column) is drawn by layout/column.tcl in Magic from the kit's nfet_01v8 and
pfet_01v8 generators under the kit's ordinary logic rules. The figure (`make column-png`, part
of `make datasheet`, on the clean clone of commit 2ff5d0e; the same image as before, byte for
byte) shows the whole column on its side, bitcells on the left, and below it the sense strip at
twice the scale. Each row of devices has its gate tracks below it and its source and drain tracks
above it on the third metal, and the nets that join rows run on fourth-metal lanes. VSS, WBL,
WBLB and VDD run through the whole column on the fourth metal, and RBL runs beside the read
stacks from the top cell down to M1. Every port is labelled on metal in the top cell. The
script reads each device's W and L from the schematics, so a resized device is redrawn by
`make layout` alone: a part taller than the 14.0 um pitch is drawn as fingers sharing their
diffusions as far as its row still fits the pitch, and M5 and M6 take whichever
common-centroid arrangement fits the pitch with the least height.

| part | height (um) | contents |
|---|---|---|
| sense strip | 155.87 | VB decoupling, MS/MS_2, M5/M6 (two rows), source switches, M1/M3, MB1/MB, MB2/MB_2 and Y's high limiter, M2/M4, M7 with Y's clamp and low limiter, amplifier, reference output |
| precharge | 7.48 | write bitline precharge and equaliser, RBL park |
| bitcells | 16 x 10.69 | one row of the cell's eight transistors each |
| column | 334.69 | at a pitch of 14.0 um |

The area row's figure is 4618.7 um2 (lst_column.area_um2, `signoff run signoff/column.toml -j 2
--out build/runs/l4-final`, drawing of commit f4cdccc; the same as the drawing of commit 9e66ec0).
VB's fourth-metal lane runs between two VSS lanes over its whole length, each tied to every
VSS track it crosses, and VB's third-metal track in the MB1 row keeps one quiet track (VM)
between it and node A's. Each diffusion's via sits at the diffusion's end nearest the
source-drain tracks, so no second-metal stub runs beside another net's diffusion over a device. The two-column check below was run on the earlier drawing.

Matching follows the device pairs of the comparator and bias. M1 and M3 (two fingers each)
and M2 and M4 (two fingers each) are interdigitated in one row each with a dummy at each end.
M5 and M6 (W 25.5 um, L 1.5 um) are two parts each, AB over BA, a common-centroid quad over
two rows with a dummy at each end of each row; each part runs the other way from the device's
other part. At L 1.5 um four parts and two dummies in one row (15.84 um) are wider than the
pitch. MB sits beside MB1 in one row and directly under its twin MB_2 in the row above, which sits
beside MB2 and node Y's high limiter; each cascode pfet is in its own n-well tied to its source,
and the limiter's well, on node Y, is only as tall as the limiter. The
reference mirror output (xref) sits directly under the RBL lane, next to the precharge row.

### Sense delay, extracted and schematic

Read-1 delay from the read wordline to the comparator output (tb/column.sp), the worse of a
read after idle and a read after a read of 0. Extracted: `signoff run signoff/column.toml -j 2
--out build/runs/l4-final` (capacitance only, layout of commit f4cdccc, the cells of main at
commit 745576e). Schematic: `signoff sim signoff/column.toml column --schematic --corner C -j 2` with
the same cells, where the schematic carries no
wire loads.

| corner | schematic (ns) | extracted (ns) |
|---|---|---|
| tt_1v80_27 | 2.60 | 4.10 |
| ss_1v62_m40 | 2.90 | 4.06 |
| ff_1v98_85 | 2.43 | 3.83 |

The schematic column is from the cells of commit b0df38b. The column's own row,
sense_read1_ns, holds the extracted delay to at most 4.5 ns; it is met at every corner. With the
start-up pull-down of commit fb759e3 the output's start-up pulse at ss_1v62_m40 ends near
135 ns, before the read wordline rises at 150.3 ns, and OUT rises at about 154.4 ns (waveforms
of the run above); with the cells of commit b0df38b the pulse still lasted at the read and the
extracted read took 7.49 ns (failure notes, "First read after power-up slow at the slow
corner"). Most of the increase over the schematic comes from
node Y. In a copy of the extracted netlist at ff_1v98_85 with the wiring
capacitance of one net removed, an earlier drawing's 4.38 ns fell to 3.11 ns without Y's,
3.84 ns without node A's, 3.86 ns without node Z's and 4.32 ns without RBL's.

Wiring capacitance of the sensed nets and VB, summed from the extracted netlist at tt_1v80_27
(`python3 tools/coupling.py build/runs/RUN/spec/column/tt_1v80_27/cells.spice NET`), before the
VB shields (commit 745576e, `signoff run signoff/column.toml -j 2 --out build/runs/l4-base`) and
after (commit f4cdccc, `... --out build/runs/l4-final`):

| net | commit 745576e (fF) | commit f4cdccc (fF) |
|---|---|---|
| RBL | 56.0 (25.0 of it to WBLB) | 56.3 (25.0 of it to WBLB) |
| node A | 22.1 (7.0 of it to VB) | 23.4 (3.1 of it to VB) |
| node Y | 17.9 (5.5 of it to VSS, with the high limiter's n-well; 2.4 to PBIAS) | 17.0 (5.9 to VSS; 2.2 to PBIAS) |
| node Z | 7.2 | 6.8 |
| VB | 50.9 (13.5 of it to VSS) | 52.1 (35.9 of it to VSS) |
| whole column | 768.2 | 792.6 |

VB's coupling to each net that moves in a read, same runs:

| VB to | commit 745576e (fF) | commit f4cdccc (fF) |
|---|---|---|
| PBIAS | 11.77 | 2.37 |
| node A | 7.02 | 3.06 |
| SM (the diode branches' source) | 5.12 | 0.10 |
| VG2 | 0.16 | 0.68 |
| node Y | 0.35 | 0.34 |
| VM2 | 0.33 | 0.24 |
| RBL | 0.22 | 0.21 |
| node Z | 0 | 0 |

What VB keeps to PBIAS and node A is in the device rows, not the lanes: M5's gate (PBIAS) runs
beside VB's drain contacts over its 2 x 12.75 um of width, and MB1's (A drain, VB source) and
M2's (VB gate, A drain) contacts face each other across their gates; a lane or track change
moved these by no more than 0.2 fF (failure notes, "VB coupled to PBIAS and node A through the
drawn wiring").

### FVF loop with the drawn wiring

The loop bench (tb/loop.sp) builds its column from the block subcircuits, so it can open the
loop between node A and the gates of M1 and M3, which the drawn column joins. It carries the
drawn column's wiring as each net's total from the extraction (`signoff extract
signoff/column.toml lst_column`): RBL 56.3 fF, node A 23.4 fF, node Y 17.0 fF and VB 52.1 fF,
lumped to ground. The coupling between these nets is at most 1.7 fF a pair and is lumped with
the rest. Because the lumped wiring is fixed, the resistor and capacitor corners do not move
the loop bench's figures.

| corner | read of 1 (deg) | read of 0 (deg) | unity gain, read of 0 (MHz) | with 7.2 fF on RBL alone, worse state (deg) |
|---|---|---|---|---|
| tt_1v80_27 | 72.1 | 58.0 | 240 | 68.7 |
| ss_1v62_m40 | 71.9 | 55.2 | 286 | 65.8 |
| ff_1v98_85 | 74.2 | 62.2 | 201 | 72.5 |
| sf_1v62_85 | 70.0 | 59.6 | 212 | 70.4 |
| fs_1v62_m40 | 72.5 | 56.0 | 275 | 66.6 |
| ff_1v98_m40_rchigh | 87.5 | 53.8 | 323 | 65.5 |

Each row is `signoff sim signoff/least.toml loop --corner C -j 1` (the crossing through
signoff/crossings.toml with `--samples 0`) on commit 1a3482e; the last column is the earlier bench
with 7.2 fF on RBL alone, from the whole run on commit a504caf and the crossings' run on commit
9496b4d. The drawn wiring costs 10 to 12 degrees, and the worst margin, 53.8 degrees at
ff_1v98_m40_rchigh in a read of 0, still exceeds the 45 degrees required.

### Loads of the 14 um pitch

The lines that cross all sixteen columns (SE, WDE, PCH_N, BE, BE_N, PBIAS and REFP) carry
224 um of wire at 0.15 fF/um, 34 fF each, in the macro's netlist and the benches' copies of it.
The dummy wordline that times SE carries what a data row's read wordline carries: the read-stack
gates of sixteen cells and sixteen segments of the drawn column's extracted wordline, the
fifteen beside the dummy column's own lumped at 2.72 fF each (40.8 fF). The strobe bench holds
four drawn columns and loads the lines for the other twelve with what one extracted column puts
on each line, awake and at 1 MHz (tb/blocks/line_loads.sp at each corner, commit 1a3482e).

| line | one column | twelve columns in the strobe bench |
|---|---|---|
| PBIAS, to VDD | 0.47 to 0.50 pF | 5.9 pF |
| REFP, to VDD | 20.6 to 21.7 fF | 258 fF |
| PCH_N | 3.3 to 3.4 fF | 40 fF |
| selected read wordline | 6.0 to 6.2 fF | 74 fF |

The PBIAS figure is the small-signal load at the operating point; counted as the full oxide of
the gates (90 um2 a column at 8.5 fF/um2) it would be 0.77 pF a column.

The two-column copy of the macro that the start-up and power-down phase benches use keeps, in
each of its fourteen sense-only columns, the drawn column's extracted wiring on RBL, WBL, WBLB,
node A, node Y, VB, PBIAS and BE_N. The startup bench on it at tt_1v80_27 (`signoff sim
signoff/least.toml startup --corner tt_1v80_27 -j 1`, commit 98f9c49) reads no wrong bit or
word, refuses no read after RDY and gives no Q edge while RDY is low. The power-down phase bench
on it at ss_1v62_m40 (`signoff sim signoff/least.toml pdphase --corner ss_1v62_m40 -j 1`, commit
2fd8965) gives no phase error, no data error from refused accesses and no Q edge while RDY is
low, at all eight PD entries.

| figure | before, whole run on commit abb5fd0 unless marked | with these loads | run |
|---|---|---|---|
| least decision to SE over 40 mismatch samples, sf_1v62_85 (ns) | 0.386 | 0.468 | `signoff sim signoff/least.toml strobe --corner sf_1v62_85 -j 2`, commit c24236d, extracted column |
| least decision to SE over 40 mismatch samples, ff_1v98_85 (ns) | 0.402 (a504caf) | 0.439 | `signoff sim signoff/least.toml strobe --corner ff_1v98_85 -j 2`, commit 1a3482e, extracted column |
| last read-1 decision to SE, macro bench, ff_1v98_85 (ns) | 0.730 | 0.666 | `signoff sim signoff/least.toml macro --corner ff_1v98_85 -j 1`, commit c24236d, extracted column |
| read access, macro bench at 0.5 ns steps, ff_1v98_85 (ns) | 5.41 | 5.95 | the same run |
| bit errors, macro bench, ff_1v98_85 | 0 | 0 | the same run |
| read access, macro bench at 0.5 ns steps, tt_1v80_27 (ns) | 5.77 (a504caf) | 6.09 | `make tt` in a fresh clone of commit 1a3482e, extracted column |
| last read-1 decision to SE, macro bench, tt_1v80_27 (ns) | 0.99 (a504caf) | 1.07 | the same run |
| bit errors, macro bench, tt_1v80_27 | 0 | 0 | the same run |
| model against transistors on read access, ss_1v62_m40 (%) | 2.17 | 0.84 | `signoff sim signoff/least.toml model --corner ss_1v62_m40 -j 1`, commit 6438143, extracted column |
| read access, the model bench's transistor read, ss_1v62_m40 (ns) | 6.49 (a4a7d01, 0.1 ns steps) | 6.51 (0.2 ns steps) | the same run |

The heavier dummy wordline and SE line bring SE 0.107 ns later at tt_1v80_27 and 0.014 ns later
at ff_1v98_85 in the strobe bench at 0.1 ns steps (`--samples 0`, commit 6438143 against commit
58a2d25; its data columns decide 0.110 and 0.042 ns later as well, under the absent columns'
heavier wordline load). The macro bench's access moves by more, 0.32 and 0.54 ns. It reads Q at
steps of 0.5 ns, so its access figure is good to about half a nanosecond (Design failures,
"Macro benches read the access short at 0.5 ns steps").

## Real-number model

model/lst_macro.sv has the macro's pins (supplies in volts and IBIAS in amperes as real inputs)
and instantiates the sequencer's RTL. Read access is

    t_access = T_WL_NS + T_SENSE_NS + T_STROBE_NS + T_Q_RISE_NS (or T_Q_FALL_NS)

per bit: CLK rise to the read wordline, wordline to the comparator's read-1 decision, decision
to SE, SE to Q for a rising or falling bit. Q changes once per read and holds until the next
one; it is low while CKEN is low, and the data-out latch is cleared then. BOK rises T_BIAS_NS
after BIAS_EN with at least 20 uA at IBIAS, holds itself and falls with BIAS_EN; the wake-up
follows from the sequencer's own synchroniser and count. The model is pessimistic where the
transistors give no defined answer: a read with RDY low and the clock gate open, a read with A,
CE or WE unknown at the rise, a read without the bias current, or any supply outside 1.62 to
1.98 V gives X on Q; a write with an unknown address or access spoils, as X, every bit that it
might change in every word that it might reach; with T_STROBE_NS below 0 a read of 1 returns
0, the comparator's precharged output. The defaults are not from block runs: T_WL_NS 1.0,
T_SENSE_NS 2.5, T_STROBE_NS 0.8, T_Q_RISE_NS and T_Q_FALL_NS 0.6 are near the plan's access
budget on the schematic (wordline 1.0, sense 2.5, SE margin 0.5, latch and Q 1.0 ns), and T_BIAS_NS 90 lies between the 66.7 ns at tt in the operating-point
table above and the 92 ns recorded at ss_1v62_m40 after the bias change (Design failures,
"Wake-up late at ss after the bias change"). The model bench sets each from block runs at its
corner through top-level parameters of the same names.

| figure | value | run |
|---|---|---|
| read access, default parameters | 4.90 ns, both polarities | `make model` (model/demo_tb.sv), commit fab5107; model, not transistors |
| wake-up, PD release to Q of the first read, default parameters | 179.9 ns | the same run |
| read access against the transistors, worse polarity | 0.49 % (ss_1v62_m40) to 2.58 % (ff_1v98_85) | `signoff sim signoff/least.toml model --corner C -j 1` at each corner, commit a4a7d01 (transistor read at 0.1 ns steps, extracted column) |
| the planted fault dummy_wordline (dummy wordline pull-up at w=0.6 instead of 6) | 11.96 % at ff_1v98_85, against 2.58 % without it | the same command at ff_1v98_85 in a copy of commit a4a7d01 with tests/faults/dummy_wordline.patch applied |

The parameters that the model bench took at each corner (ns), from the one-column read path
(tb/model/slice.sp, 50 ps steps) and the bias block (tb/model/bias.sp), with the access of each
polarity from the model and from the macro's transistors (commit a4a7d01, as above):

| corner | T_WL | T_SENSE | T_STROBE | T_Q_RISE | T_Q_FALL | T_BIAS | model rise / fall | transistors rise / fall | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.412 | 4.039 | 1.402 | 0.284 | 0.263 | 77.1 | 6.14 / 6.12 | 6.19 / 6.18 | 0.93 |
| ss_1v62_m40 | 0.607 | 3.817 | 1.550 | 0.478 | 0.419 | 97.0 | 6.46 / 6.40 | 6.49 / 6.43 | 0.49 |
| ff_1v98_85 | 0.321 | 3.897 | 1.346 | 0.199 | 0.193 | 62.9 | 5.77 / 5.76 | 5.92 / 5.91 | 2.58 |
| sf_1v62_85 | 0.527 | 3.937 | 1.446 | 0.355 | 0.322 | 83.3 | 6.27 / 6.24 | 6.40 / 6.36 | 2.09 |
| fs_1v62_m40 | 0.493 | 4.375 | 1.451 | 0.384 | 0.340 | 90.2 | 6.71 / 6.66 | 6.74 / 6.70 | 0.60 |

T_SENSE is the data column's own decision after its wordline, T_STROBE the timing block's delay
from the dummy column's decision to SE. The macro itself times Q from the dummy column, so the
model agrees with it only while the data column and the dummy track each other; a slip that
breaks the tracking, such as the planted weak dummy wordline driver, shows as a model that no
longer agrees.
