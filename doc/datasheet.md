# LEAST datasheet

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
corner where the columns' decisions spread most. Over 40 mismatch samples the least time from a
column's read-1 decision to SE is 0.352 ns at ff_1v98_85, 0.469 ns at sf_1v62_85 and 0.697 ns
at ss_1v62_m40 (strobe bench, extracted column, commits f574df4 and 4ba4ef7, the earlier VB
bias; the README's table holds the current run's figure).

## Timing

| parameter | value | note |
|---|---|---|
| clock | 50 MHz nominal, about 50% duty | the access runs in the high phase |
| setup of CE, WE, A, D to CLK rise | inputs taken while CLK is low | the benches change inputs 7 ns ahead of the rise |
| hold after CLK rise | 1.0 ns | the hold bench (tb/hold.sp) changes every input 1.0 ns after the rise and finds no change taken at any corner; the latest input change still taken came 0.311 ns after the rise at ss_1v62_m40 (0.226 ns at tt), so 1.0 ns holds about 0.63 ns of margin at the worst corner (schematic, `signoff sim signoff/least.toml hold --corner C`, commit 9c378d4) |
| read access, CLK rise to Q | see the results table in the README | |
| power-down entry | CLK must run at least five cycles after PD rises, then may stop low | bias and clock enable drop at the falling edge after the fourth rising edge |
| wake-up | RDY rises after the PD release is synchronised, three counted cycles and BOK | |
| power-on | RST_N low while VDD and VDDL come up and at least 5 ns after; PD at either level; a VDD dip needs a new reset, since the bias-good flag can set itself during a VDD ramp with the bias on (review finding A15, open) | reset holds the bias off, so the bias starts as in a wake-up once RST_N and PD allow; the start-up bench ramps the supplies over 20 ns and raises RST_N 5 ns later |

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

## Range crossings

The locked corners leave out three crossings of the specification's ranges. Each block's
shortest bench ran once at each, with the resistor and capacitor corner opposite to the
transistors' (signoff/crossings.toml; `make crossings`, which runs `signoff sim
signoff/crossings.toml BENCH --corner C --samples 0 -j 2` for each), outside CI. Column figures
are on the extracted column, the hold bench on the schematic control block; commit 9496b4d
(hold: commit 9c378d4, whose control block is unchanged).

| bench, figure | ss_1v62_m40_rclow | ff_1v62_85_rchigh | ff_1v98_m40_rchigh |
|---|---|---|---|
| hold: inputs taken 1.0 ns after CLK rise | 0 | 0 | 0 |
| hold: margin to the stated 1.0 ns (ns) | 0.627 | 0.698 | 0.801 |
| margin: read-1, read-0 (uA) | 7.25, 7.26 | 4.78, 4.32 | not measured: neither column's decision flipped over the bench's current ramp (-6 to 14 uA) |
| loop: phase margin, read of 1 and of 0 (degrees) | 77.5, 65.8 | 78.1, 72.3 | 87.5, 65.5 |
| loop: DC gain in a read of 1 (dB) | 45.5 | 42.3 | 24.8 |
| strobe: decision to SE without mismatch (ns) | 1.36 | 1.31 | 1.09 |

Fast and cold at 1.98 V is the crossing that stands out. The read current is at its largest
there, so in a read of 1 M1 carries I_B - I_read/2 close to nothing: the loop's gain in a read
of 1 falls to 24.8 dB and its unity-gain frequency to 47 MHz, and the margin bench's ramp is too
narrow to find either decision. The strobe still has 1.09 ns of slack there. This case is listed,
not yet mended: the margin bench's ramp and the I_B to I_read ratio at that crossing are open
(review finding R13's rule, I_B > I_read(ff)/2 with margin, is shown only at the locked corners).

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
(ss) slower than on a quiet supply at the ripple's mean.

## Column layout

![Drawn column](column.png)

The column (lst_column) is drawn by layout/column.tcl in Magic from the kit's nfet_01v8 and
pfet_01v8 generators under the kit's ordinary logic rules. The figure
shows the whole column on its side, bitcells on the left, and below it the sense strip at twice
the scale. Each row of devices has its gate tracks below it and its source and drain tracks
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

The loop bench (tb/loop.sp) builds its column from the block subcircuits and still carries
the estimated 7.2 fF on RBL, so its phase margin does not see the drawn column. With the
wiring capacitance of the drawing of commit 54281d8 (RBL 53.8 fF, node A 19.4 fF, node Y 16.4 fF) lumped to ground on RBL, node A and node Y in a copy of that bench's
deck, the phase margin falls by 12 to 13 degrees at every corner (schematic devices, lumped
extracted wiring, an estimate).

| corner | bench as committed (deg) | with the drawn wiring (deg) |
|---|---|---|
| tt_1v80_27 | 68.6 | 56.1 |
| ss_1v62_m40 | 66.1 | 53.3 |
| ff_1v98_85 | 72.2 | 60.6 |
| sf_1v62_85 | 70.2 | 57.6 |
| fs_1v62_m40 | 66.7 | 54.3 |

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
absent and under 5 uA, the pin lost while ready, PD in the wake count, the clock parked five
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

## Real-number model

model/lst_macro.sv has the macro's pins (supplies in volts and IBIAS in amperes as real inputs)
and instantiates the sequencer's RTL. Read access is

    t_access = T_WL_NS + T_SENSE_NS + T_STROBE_NS + T_Q_RISE_NS (or T_Q_FALL_NS)

per bit: CLK rise to the read wordline, wordline to the comparator's read-1 decision, decision
to SE, SE to Q for a rising or falling bit. Q changes once per read and holds until the next
one; it is low while CKEN is low, and the data-out latch is cleared then. BOK rises T_BIAS_NS
after BIAS_EN with at least 5 uA at IBIAS, holds itself and falls with BIAS_EN; the wake-up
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
