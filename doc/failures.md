# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix.

## Bitcell rejected by the simulator
A sizing reason placed after the device parameters on the same line made the cell unreadable
("no .subckt device"). In SPICE a `*` starts a comment only at the start of a line. The reasons
now sit on the line above each device.

## Bitcell pull-up leakage
With the core pull-up pfet at L = 0.15 um one cell drew 3.7 nA at ff_1v98_85, because
minimum-length pfet_01v8 leaks heavily at 85 C and 1.98 V. At L = 0.25 um it draws 0.093 nA.

## Row decoder wordline fall at the slow corner
At ss_1v62_m40 the write wordline took 0.61 ns to fall and was still high 0.5 ns after the
clock fell. The NAND3 pfets (0.6 um) were too weak for the driver input. Pfets of 1.0 um and
driver nfets of 3 and 1.5 um bring the fall to 0.38 ns.

## Time step too small at the read wordline fall
At sf_1v62_85 the array write bench stopped with "timestep too small" as RWL fell. The bench held
RBL with an ideal source, and the stack node of a cell storing 0 was pulled to about -0.4 V.
RBL is now held through 2 kohm in that bench.

## Periphery leakage in power-down
Control and data out alone drew 2.5 uA at ff_1v98_85. pfet_01v8 at L = 0.15 um leaks 4 nA
(W = 0.42 um) to 150 nA (W = 4.2 um) there. Every pfet of the control, data-out, timing and
row-decoder blocks now has L = 0.2 um, which leaves 11 nA static for control and data out.

## Data out caught the falling strobe
In the control block bench Q fell as SE fell, because the stand-in comparator output fell 0.3 ns
before SE. The columns' comparator output must stay valid until SE has fallen; SE is gated by
RCLK, so it falls before the wordline's fall reaches the comparators.

## Stale Q after release
Q returned to its value from before power-down at wake-up. A clear nfet on the latch node while
QEN is low fixes it, so Q stays low until the first read.

## Kit cell pin order
The first control bench drew 183 mA through the kit drivers: the inverter's pins had been taken
as A Y VGND VNB VPB VPWR. The kit's order is the inputs, then VGND VNB VPB VPWR, with the output
last.

## Replica reference 16% low
The replica first held a typed-in copy of the read stack at L = 1.2 um while the bitcell's had
moved to 1.0 um. The replica now instantiates lst_bitcell, held at 1 through its own write port.

## Replica bitline below the columns' level
One clamp cannot carry a whole I_read, so the replica's M1 was starved and its bitline sat at
0.27 V. Two column clamps in parallel each carry I_read/2, as a column's clamp does in a read-1.

## Slow read-1 and a kicked VB
Node Y swung rail to rail, took 8 ns to recover and kicked VG through MB2, moving VB by 60 mV.
Swing limiters on Y and a VG-VB gate capacitor fixed it. A first high-side limiter, a diode
from Y to M3's drain, did not limit, because that node rose with Y; a pfet follower replaced it.

## Read-1 delay at I_B = 10 uA
M1 fell to 4 uA in a read-1 and the delay grew to 2.5 to 2.9 ns. I_B is now 15 uA.

## Phase margin of the FVF loop
The loop first had about 55 degrees. 2.4 um2 of gate capacitance at node A brings it to 65 to
72 degrees.

## Bias start-up overshoot
At wake-up PBIAS undershot by 90 mV and took about 300 ns to recover: the start-up pull-down
overshot while the pin was still rising, and the isolation fed the pin. The pull-down is now
proportional to the line's shortfall and waits for the pin to settle, the isolation closes on
BOK, and BOK is latched.

## VB moved with the supply
VB moved 27 mV peak-to-peak under 100 mV of ripple at tt in the sense block deck. The cause was
the body effect of MB1, MB2 and MB, whose n-wells were at VDD. Two attempts that held MB's
source node to VSS through lvt diodes gave 4 mV per 100 mV at DC but still 26 to 28 mV under
ripple, and cut M5's margin at ss; both were reverted. Tying each device's well to its own
source gives 5.9 mV at tt and 7.1 mV at ss_1v62_m40 in the same deck. It lowers VB by about
0.1 V, so RBL sits lower and the read-1 margin at ss, 85 C falls from 4.2 uA to 3.5 uA mean.

## Benches that read nothing
The first full macro run printed 480 bit errors because the threshold came from v(vio), which
the bench did not save, so every comparison failed. The threshold now comes from the source's
own value (@vio[dc]). The same run also counted the write cycles between the two read passes
as reads.

## Macro-scale runs too slow for CI
The first full macro run did not finish in 30 minutes: the operating point of about 4400
devices with latches went into gmin stepping for many minutes. The benches now start from
initial conditions (uic, the array preloaded by .ic) and use the KLU solver, which brought a
macro run to about 13 minutes.

## Start-up with PD low
Runs that started with every node at 0 V and PD low failed in ways the runs that start in
power-down did not: at ff_1v98_85 the dummy column's comparator was high at the start of the
first read, so the strobe fired with RCLK, 4 ns ahead of the columns' decisions; the power
bench at tt misread 40 bits and the pd bench at fs_1v62_m40 8 bits. With the supply rippling
from the start, the bias did not settle and VB moved by 0.5 to 1 V. The benches now hold PD
high for the first 51 ns, as the pin table requires at power-on, and the supply ripple starts
after wake-up. Rerun so, the macro bench at ff_1v98_85 reads with 0 errors and a strobe slack
of +0.04 ns, the power bench at tt and the pd bench at fs_1v62_m40 with 0 errors.

The cause was traced later with the start-up bench (tb/startup.sp, two-column macro copy, every
node at 0 V, supplies ramped over 20 ns, RST_N low to 25 ns). With PD low the sequencer drove
BIAS_EN high from power-on, so the bias input never passed through its power-down state. Its
bias-good flag holds itself (ok = pin flag and line flag, or BOK), and the delay node before BOK
is capacitively tied to VDD, so BOK rose with the supply ramp and held. With BOK set, the
start-up pull-down on PBIAS never ran: PBIAS, carried to 1.55 V by its gate capacitance to VDD,
came down only through the 10 uA of the pin, about 450 ns, and VB stayed near 0.13 V for the
first 130 ns. RDY rose at 160 ns on the wake count and the early BOK, and at tt the reads of
cycles 9 and 11 returned 11 for both words (2 wrong reads); with the pin open RDY was high from
160 ns (792 waveform points). Fix: BIAS_EN is now awake or (not PD and RST_N), so reset holds
the bias in its power-down state and a power-on with PD low starts the bias exactly as a
wake-up does. Rerun with `signoff sim signoff/least.toml startup --corner tt_1v80_27`: 0 bit
errors and 0 wrong reads with PD low and with PD high, and RDY low throughout with the pin open.
PD may now be at either level at power-on, provided RST_N is low while the supplies come up.

## VB moves with the reads
In the psr bench VB of column 0 moved 94.6 mV peak-to-peak at tt while column 0 read 1 and 0 in
turn. In the one-column deck tb/blocks/sense_psr.sp (VB from 170 to 270 ns, ripple and one read
of each value, `signoff sim signoff/least.toml sense_psr --corner tt_1v80_27 -j 2`, schematic)
it moved 80.6 mV. In a read-1 node Y rose to 1.3 V, above VC, because the high limit of Y was a
pfet with its gate at VSS. MB2 went into triode, VC followed Y up by 0.2 V, and MB2's gate
capacitance lifted VG, which MB1 shares. VB follows VG, and the VG-VB capacitor carried the kick
into VB, which then undershot and took about 20 ns to recover.

Attempts, in the one-column deck unless a run is named, all on the schematic:

| change | VB pk-pk tt | VB pk-pk ss_1v62_m40 | result |
|---|---|---|---|
| first cut | 80.6 mV | | |
| MB2's gate on its own diode, a twin of MB with its own MS and MR | 13.0 mV | | kept |
| local RC filter of PBIAS in each column (nfet, about 30 kohm, into the column's gates) | 9.5 mV | 9.3 mV | dropped, see below |
| Y's limits moved into lst_vbias and gated from the twin branch; high limit 0.18 to 0.22 V under VC | 6.2 mV | 7.8 mV | kept; MB2 keeps 0.22 V across it in a read-1 at tt |
| filter at l 6 in place of l 2 | | 9.2 mV | dropped; VB settled 26 ns later after bias enable |
| VG-VB capacitor removed, its area added to VB's capacitor to VSS (48 um2) | | 6.6 mV | kept |
| VM capacitor 8 um2, MS switch w 4 (commit d309866) | 5.1 mV | 6.4 mV | psr bench 12.3 mV at tt |

In the psr bench the reads of all 16 columns kicked the PBIAS line by 38 mV peak-to-peak: Z swings
rail to rail under M8's gate in every comparator. Behind the local filters the columns' gates no
longer held the line to the supply, so the line lagged the ripple by up to 64 mV. These figures
come from a copy of the psr run's deck with the line saved, run with ngspice at tt. M8 went from
w 5 l 1 to w 2 l 0.4 (read-1 delay unchanged at 2.33 ns), which brought the quiet run from 7.7 to
4.1 mV and the rippled run from 12.4 to 10.9 mV. A 36 um2 capacitor from the line to VDD in each
column then gave 5.7 mV at tt and 6.4 mV at ss, but VB drifted 4 mV across the window: the
filtered gates' charge flowed back through the pin isolation after BOK, and VB took 134 ns
instead of 82 ns after the release to come within 5 mV. Without the filters the same copy gave 7.4 mV at tt and
8.7 mV at ss; a doubled line capacitor gave 7.5 and 9.1 mV and a drift. VB's capacitor to VSS at
96 um2 gave 4.8 and 5.5 mV (commit df78a5d; psr bench, `signoff sim signoff/least.toml psr
--corner tt_1v80_27 -j 2` and the same at ss_1v62_m40: 4.79 and 5.48 mV).

The final bias (commit b0df38b) keeps the twin diode, the limits on the twin branch and 96 um2 on
VB, and has no filter. M5 and M6 at 38 um2 of gate hold the line in place of the line capacitor:
4.69 mV at tt and 5.64 mV at ss in the psr bench. With the start-up pull-down resized for the
heavier line (below) the psr bench gives 7.18 mV at tt and 7.94 mV at ss (commit fb759e3). VB is
settled before the ripple starts, and most of what remains is a rise of VB's mean by about 3.5 mV
when the ripple starts, which decays over some 200 ns: the line follows the pin's mean through the
pin isolation.

## Y's high limit biased the read-1 margin
With the high limit of Y at VG2 + 0.85 V, the read-1 margin at ss_1v62_m40, 85 C fell from 3.46
to 2.90 uA and the read-0 margin rose to 4.33 uA (`signoff sim signoff/least.toml margin --corner
ss_1v62_m40 --at temp=85 --samples 0 -j 2`). M8 at w 2 l 0.4 carried twice the first cut's
current, which raised M7's trip. With M8 at w 1.5 l 0.5 (the first cut's current) M7 still
tripped at Y = 0.68 V, only 0.25 V under the limit, where the limit's pfet took 0.34 uA away from
Y, so a read-1 had to bring that much more current (a copy of the margin deck with a ten times
slower ramp and the limits' currents saved). M7 at w 4 puts the trip at 0.63 V, midway between the
limits, and the two margins at 3.55 and 3.69 uA with the slow ramp (3.44 and 3.79 uA in the
bench).

## Read-1 margin spread
The read-1 margin's sigma/mean was 0.186 at ss_1v62_m40, 85 C (40 seeds), against the plan's
0.15, and 0.203 after the bias change above (commit d309866). M1/M3 or M5/M6 at four times their
area each took about 40 % of the variance away (sigma 0.635 uA to 0.501 and 0.484 uA, `signoff
sim signoff/least.toml margin --corner ss_1v62_m40 --at temp=85 --samples 40 -j 2`), so the
comparator's offset, which scales with I_B, dominates, not the cell or the reference. Larger
M1/M3 load node A: at 9 um2 each, with M5/M6 also larger, the read-1 took 0.7 ns longer, so M1/M3
stay at 4 um2. M5/M6 at l 2 left M5 out of saturation at ss. M5/M6 went to w
25.5 l 1.5 (38 um2; w 22.5 gave 12 % less I_B against the pin diode at l 1). With the trip point
above, sigma/mean is 0.145 (mean 3.50 uA) at ss_1v62_m40, 85 C, and the read-0 margin's is 0.080
at ff_1v98_85. The read-1 delay in the one-column deck rose from 2.32 to 2.44 ns at tt.

## Wake-up late at ss after the bias change
With M5 and M6 at 38 um2 the PBIAS line carries about 90 um2 of gate a column instead of 38 um2,
and the start-up pull-down in lst_ibias, sized for the lighter line, took the line down 50 ns
later at ss_1v62_m40: BOK came 139 ns after bias enable instead of 88 ns in the one-column deck,
RDY two cycles later, and the wake bench gave t_wake 209 ns against 200 (`signoff sim
signoff/least.toml wake --corner ss_1v62_m40 -j 2`, commit b0df38b). The pull-down at gain 76
(w 8) brought BOK back to 92 ns and t_wake to 169 ns, but overshot: VB then fell 5 mV over the
next 250 ns, because after BOK the line settles through the pin isolation and the pin diode,
about 13 kohm into 17 pF, and the psr bench gave 9.10 mV at ss. At gain 67 (w 7) the line lands
within 1.5 mV: t_wake 169 ns, VB settled 119 ns after release, and 7.94 mV in the psr bench at
ss, where the rest of the drift is the line's slow answer to the ripple's mean (commit fb759e3).

## Loop margin at idle only
The loop bench opened the FVF loop at idle, where M1 carries I_B + I_read/2. It now runs a read of
1 (M1 at I_B - I_read/2) and a read of 0, each cell held in its state through its write port so
the operating point has one answer, and prints the lower margin. The read of 0 gives the lower
one at every corner: 65.8 degrees at ss_1v62_m40 against 77.5 degrees for the read of 1, and 65.8
to 72.5 degrees over the five corners (`signoff sim signoff/least.toml loop --corner C -j 2`,
commit b0df38b).

## VB start-up figure spoiled by reads
The wake bench first took VB on a column that read 1 and 0 in turn, and VB at the start of each
access never came within 5 mV of its final value (239 to 419 ns, or not at all), because of the
movement above. Column 0 now holds 0 in every word, so its input stays at the idle current
during reads and VB shows the bias start-up alone.

## Extracted sense delay of the drawn column
The first drawn column read a 1 in 4.37 ns at ff_1v98_85 after extraction, against 2.44 ns on
the schematic (`signoff sim signoff/column.toml column`), close to its 4.5 ns row. Runs on a
copy of the extracted netlist, each without the wiring capacitance of one net, showed node Y
as the cause (1.3 ns), then nodes A and Z (0.5 ns each); RBL's 55 fF cost 0.06 ns. Giving the
sensed nets the tracks nearest their devices brought the delay to 4.30 ns. Placing MB2 on the
side of the strip where M4, the limiters and the clamp of node Y sit, and M7 at the same end
of its row, brought it to 3.93 ns (3.68 ns at tt, 3.57 ns at ss_1v62_m40).

## Read bitline lane moved away from WBLB
Moving the RBL lane 1.55 um further from the WBLB lane halved their coupling (25.6 to
12.8 fF), but the read delay at ff_1v98_85 rose from 4.37 to 4.38 ns, because the lane then
passed next to node Y's lane. The lane went back beside the read stacks.

## Strobe fired before the extracted columns decided
With the drawn column extracted into the strobe bench (tb/strobe.sp, `signoff sim
signoff/least.toml strobe --corner ff_1v98_85 --samples 0`), SE rose 1.05 ns before the four
columns' read-1 decisions. The dummy column in the timing block was a schematic copy with 7 fF
of estimated wire on its bitline and none on nodes A and Y, while the drawn column carries
54 fF on RBL, 19 fF on A and 16 fF on Y; the dummy decided about 1.6 ns ahead of the columns it
stands for. Fix: the dummy column is now an instance of the data column itself (lst_column,
every cell holding 1 through its held-open write port, cell 15 on the dummy wordline), so it is
drawn and extracted with the data columns. Same run afterwards: slack +0.58 ns, decisions at
14.32 ns, SE at 14.92 ns (clock rise at 10 ns), waveforms read from strobe.dat.

## Initial conditions lost on the extracted column
Every macro bench stopped with ".ic syntax error" once the column was extracted: the extracted
column is a flat netlist whose storage nets are xcellN_q and xcellN_qb, and signoff renames a
schematic path such as xcolumn.xcell0.q only where the drawn cell is instantiated in the deck
itself, not inside lst_macro. Fix: tools/gen_stim.tcl and tb/strobe.sp write the extracted
names (xmacro.xcolC.xcellR_q), the view that every macro bench simulates.

## Strobe margin under mismatch at the fast corner
With the dummy column drawn like the data columns, the strobe mismatch run at ff_1v98_85
(`signoff sim signoff/least.toml strobe --corner ff_1v98_85 --samples 40 -j 2`, extracted
column, four delay stages) gave a decision-to-SE slack of -0.156 to 0.929 ns, mean 0.381 ns,
sigma 0.269 ns: 4 of 40 samples negative. In the worst sample (sample 5) the dummy decided
0.25 ns early and column 2 0.45 ns late. The delay after the dummy's decision was 0.58 ns
against a sigma of 0.27 ns. Fix: eight delay stages, 1.10 ns of slack at ff without mismatch
(same bench, `--samples 0`); the 40-sample runs at ss and ff follow below.

## Strobe delay of long-channel inverters slow at the cold corner
Eight long-channel delay stages (above) gave, at ss_1v62_m40 over 40 samples (`signoff sim
signoff/least.toml strobe --corner ss_1v62_m40 --samples 40 -j 2`, extracted column), a slack
of 1.50 to 2.08 ns (mean 1.75, sigma 0.17 ns) where SE came inside the window, and in 10
samples SE of the second read came after the bench's 36 ns end, so those read -20 ns (no SE).
The inverters slow down at ss, 1.62 V, -40 C while the comparator, fed by the constant bias
current, does not: the margin grew where it is least needed and cost read access. Fix: four
stages again, the second one's rising edge starved by a PBIAS source, so its delay goes as
C V_DD / I_B and is longest at ff_1v98_85, where the mismatch needs it; the bench runs to 40 ns.
At ff_1v98_85 and ss_1v62_m40 without mismatch: a 12 uA source gave 0.49 and 0.77 ns of slack,
4 uA gave 0.98 and 1.17 ns.
A 3 uA source gave 1.30 ns at ff_1v98_85 without mismatch, and over 40 samples a slack of
0.368 to 1.773 ns at ff_1v98_85 (sigma 0.31 ns, worst sample 24: column 3 decided 0.80 ns after
column 1, SE 0.40 ns after it) and 0.697 to 1.738 ns at ss_1v62_m40 (sigma 0.21 ns), all
samples positive (`signoff sim signoff/least.toml strobe --corner C --samples 40 -j 2`,
extracted column, commit 4ba4ef7); waveforms of the worst sample read from strobe.dat.

## Sense strip too wide for the twin-output bias
With the twin-output VB bias (96 um2 on VB at l 6, the PBIAS line capacitor, MB_2, MR_2, MS_2,
SW_L), `make layout` stopped: "row caps is 15.12 um wide, over the pitch", because two VB
capacitor fingers at l 6 do not fit in 14.0 um. Fix: VB's capacitor is one finger in a row of
its own, the line capacitor has a row beside MS and MS_2, and MB1 and MB2 each take a row with
MB under its twin MB_2.

## Read-1 delay of the first drawing for the twin-output bias
The first redrawn strip (`signoff run signoff/column.toml -j 2`, extracted, commit 9cbdd43)
read a 1 in 4.34 ns at tt_1v80_27, 4.33 ns at ff_1v98_85 and 7.58 ns at ss_1v62_m40, with
18.2 fF of wiring on node Y and 22.9 fF on node A, 2.25 fF of it between their adjacent lanes.
Y's high limiter now has its own n-well on Y, which was drawn as tall as the MB2 row (0.7 fF).
Fix: each n-well only as tall as its devices, M7, Y's clamp and low limiter in a short row of
their own so Y's lane ends one short row up, and the lanes of two sensed nets a free place
apart. Result: 4.09, 4.06 and 7.26 ns, 17.2 fF on Y, 21.8 fF on A (commit 31f15b9). That
drawing ran VB's lane beside VG2's and VG's, 8.0 and 7.4 fF, so node Y's kick of VG2 reached
VB through the wiring that the twin output was meant to spare it. VB's lane now keeps a free
place from VG2 and VM2, and MR and MR_2 sit two rows under MB, which shortens VG, VG2 and VM2:
VB has no coupling to VG2 or VM2, node A takes 7.0 fF to VB (23.5 fF in all), and the read
takes 4.16 ns at tt_1v80_27 and 4.15 ns at ff_1v98_85 (commit 0129b7a).

## First read after power-up slow at the slow corner
On the extracted column at ss_1v62_m40 the read after idle takes 7.15 ns against the 4.5 ns
row (`signoff run signoff/column.toml -j 2`, commit 0129b7a); the schematic gives 3.58 ns
(`signoff sim signoff/column.toml column --schematic --corner ss_1v62_m40 -j 2`), where the
earlier bias gave 2.29 ns. The bench enables the bias at 50 ns and reads at 150 ns. PBIAS starts
to fall about 25 ns after the enable and settles near 110 ns; VB climbs from 0.60 V to 1.26 V
from 100 to 145 ns; RBL is still at 1.5 V at 140 ns and is pulled down only just before the
read, so at 149 ns node Y is at 0.357 V and node A at 0.865 V, against 0.384 V and 0.847 V
settled (node values read from the waveforms of the same run at commit 9cbdd43). Y then climbs at 80 mV/ns instead of
about 180 mV/ns. In copies of the extracted deck: with the enable at 10 ns the read takes
4.02 ns at ss_1v62_m40 and 4.13 ns at tt_1v80_27 (commit 0129b7a); with the enable at 50 ns
and every wiring capacitance removed it still takes 4.52 ns at ss_1v62_m40 (commit 9cbdd43). No drawing brings this read under
4.5 ns; it is the start-up of the bias, open: a faster start-up of PBIAS and VB, or a first read
no earlier than the sequencer allows after BOK. Not fixed.

## VB settling taken continuously gave no figure
With the wake bench's measurement moved into tb/measure.tcl, VB of column 0 was first judged
over the whole waveform after release (last time more than 5 mV from its awake value). Run with
`signoff sim signoff/least.toml wake --corner tt_1v80_27` on the extracted column, VB moved
between 1.148 and 1.157 V read by read to the end of the run, about the awake value of 1.152 V,
so the figure was never printed and the row bias_startup_ns could not be judged. VB is sampled
again just ahead of each CLK rise, where no read has moved it yet, as the deck did before:
198.9 ns at tt, against 179 ns on the schematic column. The continuous figure waits for VB to
stop moving with the reads.

## Power-down bench counted the cleared Q as missing edges
With its reads judged by the Tcl measurement, the pd bench at tt_1v80_27 (`signoff sim
signoff/least.toml pd --corner tt_1v80_27`) gave 8 bit errors, though every word read back
right at its sample. The measurement expected each bit that differs from the read before to
have an edge in its own cycle; Q is cleared in power-down, so after release the 8 bits that were
high before power-down and are low in the first word read had no edge to make. The reads now
take Q as 0 after each time the clock gate closes, and the clear as one edge of each high bit:
0 bit errors on the same run.

## VB start-up past 200 ns at the slow corner on the extracted column
The wake bench on the extracted column (`signoff sim signoff/least.toml wake --corner
ss_1v62_m40`) gave t_vb_settle_ns = 218.9 ns against the specification's 200 ns (198.9 ns at
tt_1v80_27 and ff_1v98_85), where the schematic column had given 179 ns at every corner. Sampled
at each access start, VB of column 0 overshoots to 1.277 V six cycles after release and comes
down to its awake value of 1.255 V over about 120 ns, reaching 5 mV at the access start of 270
ns. RDY and the first correct read come earlier (t_wake 164.9 ns) and every read is right, so
the miss is in the bias settling figure alone. Not fixed here: the cause lies in the VB node's
overshoot and decay (lst_vbias), which is being redesigned for the VB ripple (C1).
After the review of the change, the starved source's gate was moved to PBIAS filtered to VDD
(the columns' decisions kick the PBIAS line while the stage acts). Same runs on commit f574df4:
least slack 0.352 ns at ff_1v98_85 (mean 1.058, sigma 0.28 ns) and 0.469 ns at sf_1v62_85
(mean 1.130, sigma 0.25 ns), every sample positive.

## Strip stopped on the bias of commit b0df38b
With the cells of commit b0df38b `make layout` stopped with `can't read "::size(cap_line)"`:
the PBIAS line capacitor was gone from lst_vbias (M5 and M6 gates hold the line now). M5 and
M6 at W 25.5 um, L 1.5 um no longer fit the earlier group: four parts and two dummies in one
row take 15.84 um against the 14.0 um pitch. Fix: the script picks the least tall
common-centroid arrangement that fits the pitch (ABBA over BAAB, AB over BA, or AB, BA, BA, AB),
here AB over BA with two parts each, and draws any part taller than the pitch as fingers as far
as its row fits. Result: DRC clean, LVS match, area 4618.7 um2 against 4366.9 um2 (`signoff
run signoff/column.toml -j 2 --out build/runs/b0-r2`, commit 9e66ec0).

## Start-up pulse of the output reaches the first read at the slow corner
On the same run the read after idle at ss_1v62_m40 takes 7.49 ns (extracted; 2.90 ns on the
schematic). OUT rises with no read at 117.5 ns, while the bias settles, and is still high when
the wordline rises at 150.6 ns; it dips at 155.5 ns and is high again at 158.1 ns, so the figure
is the end of the pulse. On the schematic the pulse ends at 150.2 ns; at tt_1v80_27 on the
extracted column it ends at 131.6 ns, against 120.0 ns with the cells of commit df78a5d (OUT read
from column.dat of each run). Not fixed: the start-up lies in lst_vbias and the bench's enable
time, which this drawing does not change; listed in signoff/pending as column:spec:sense_read1_ns.

## VB ripple and the first read after wake on the extracted column
With the new VB bias (commit b0df38b) and its redrawn strip (commit 9e66ec0) merged, the psr
bench on the extracted column (`signoff sim signoff/least.toml psr --corner C -j 1`, commit
ffadd5f) gave VB 10.28 mV pk-pk at tt_1v80_27, against 4.69 mV with the schematic column, and
12.07 mV at ss_1v62_m40 with 16 bit errors. The errors are all in the first read after the
wake-up (265 ns, word 0 read as 0000 for aaaa, read from psr_ripple.dat): RDY rose before the
heavier bias had settled, as the review's finding A3 foresaw; the wake bench at ss_1v62_m40 on
the same tree gave a wake of 225 ns and VB settled at 259 ns, and its refused writes to words 10
and 12 were never read back, so the wake rows could not be judged. The extracted VB carries
50.9 fF of wiring, 11.8 fF of it to PBIAS (taller M5/M6 rows), which the reads kick. Fixes under
way: a start-up pull-down sized for the heavier PBIAS line (commit fb759e3), VB's lane shielded
from PBIAS, A and Y in the drawing.

Result with the start-up pull-down of commit fb759e3: the pulse ends near 135 ns at ss_1v62_m40
and the read after idle takes 4.06 ns on the extracted column (`signoff run signoff/column.toml
-j 2 --out build/runs/l4-final`, commit f4cdccc); the row is off signoff/pending.

## VB coupled to PBIAS and node A through the drawn wiring
The psr bench on the extracted column gave VB 10.28 mV peak-to-peak at tt_1v80_27 against the
10 mV row (4.69 mV on the schematic column). The extracted column of commit 745576e
(`signoff run signoff/column.toml -j 2 --out build/runs/l4-base`, summed by tools/coupling.py)
put 11.77 fF between VB and PBIAS, 7.02 fF between VB and node A and 5.12 fF between VB and SM:
VB's lane ran beside PBIAS's over 95 um, beside A's over 34 um and beside SM's over 51 um.
Fix: VB's lane between two VSS shield lanes tied to every VSS track they cross (commit
ae9f8e7): 2.58 fF to PBIAS, 3.79 fF to A, 0.10 fF to SM (run l4-s1). VB's track in
the MB1 row moved one track away from node A's: 3.66 fF to A (run l4-s2, commit da56374). Each diffusion's via
moved to the diffusion's end nearest its tracks, so second-metal stubs no longer run over the
device beside the other diffusion: 2.37 fF to PBIAS, 3.06 fF to A (run l4-s3, commit f4cdccc).
The read-1 delay went from 4.13 to 4.10 ns at tt_1v80_27 and from 3.87 to 3.83 ns at
ff_1v98_85. The brief's aim of under 1 fF to PBIAS and A is missed: what remains is in M5's row
(its PBIAS gate beside VB's drain contacts over 25.5 um of width) and in MB1's and M2's rows
(A and VB contacts across one gate), which no lane or track change reaches. The psr bench was
not rerun on this drawing.

## VB's slow tail after wake-up
The wake bench at tt_1v80_27 on commit 745576e (`signoff sim signoff/least.toml wake --corner
tt_1v80_27 -j 1`, extracted column) gave bias_startup_ns 258.9 ns against 200 ns. From
wake.dat: PBIAS is pulled down to 0.632 V 40 ns after the release, VB climbs to 1.11 V by
150 ns, and then both creep: PBIAS 0.632 to 0.617 V and VB 1.111 to 1.135 V over the next
300 ns. The line now carries about 11 pF of gates (M5 and M6 at 38 um2 in 19 bias blocks, the
read-1 margin's fix), and its last settling runs through the pin diode's 1/gm (about 9 kohm at
10 uA) and the pin isolation (about 4 kohm): a time constant near 150 ns. The same drift is most
of psr_vb_ripple_mv: the psr bench's quiet run at ss_1v62_m40 moves VB 7.3 mV across its window
with no ripple. Not fixed yet: the directions are a line driver of lower impedance than the pin
diode (a mirrored, larger diode), less gate area on the line, or a start-up pull-down that lands
PBIAS closer to its final value.

## Read-1 bias at the fast, cold, high-supply crossing
At ff_1v98_m40_rchigh (signoff/crossings.toml, `signoff sim signoff/crossings.toml margin
--corner ff_1v98_m40_rchigh --samples 0 -j 1`, commit 9496b4d, extracted column) neither the
read-1 nor the read-0 column's decision flipped over the margin bench's current ramp of -6 to
14 uA, and the loop bench's read of 1 gave 24.8 dB of DC gain at a 47 MHz unity-gain frequency
(45.5 dB and 192 MHz at ss_1v62_m40_rclow): the read current is largest there and M1, carrying
I_B - I_read/2, is close to cut-off. Not mended yet; listed in the datasheet's crossings table.
With VB's lane shielded (commit f4cdccc) the psr bench at tt_1v80_27 gives 9.15 mV (commit
b9f3df4, extracted column), met by 0.85 mV. Read from psr_ripple.dat and psr_quiet.dat: in the
quiet run VB drifts 4.3 mV across the window; under ripple VB starts 8 mV above the quiet run
(the ripple shifts the line's average) and decays toward it over the window, so the pk-pk is
again the PBIAS line's slow settling, not the reads or the ripple's own period.
The wake bench at ss_1v62_m40 on commit 02ec921 (wake stimulus reading every word, so a refused
write is read back when RDY is late) gives a wake of 185.4 ns, VB within 5 mV 198.9 ns after the
release (at a clock-start sample), no wrong read and no refused access taken: met there, by 1 ns
on the start-up row. The 258.9 ns at tt_1v80_27 stands.
At ss_1v62_m40 on commit 76e9674 the psr bench gives 9.48 mV (quiet run 4.31 mV of drift), met by
0.52 mV; with 9.15 mV at tt the row psr_vb_ripple_mv is met at both its corners on the extracted
column, short of the 5 mV design target. Both margins hang on the PBIAS line's slow settling.
On commit f8f2d70 (VB's lane shielded, wake stimulus reading every word) the wake bench gives VB
within 5 mV of its final value 198.9 ns after the release at tt_1v80_27, 198.9 ns at
ss_1v62_m40 and 178.9 ns at ff_1v98_85, at the clock-start samples of 20 ns resolution, and a
wake of 164.8, 185.4 and 164.7 ns (`signoff sim signoff/least.toml wake --corner C -j 1`,
extracted column): bias_startup_ns met at those three corners by 1.1 ns of its sampling, so the
slow tail is still the row's limit; sf_1v62_85 and fs_1v62_m40 were not run on this tree.

## Power-down current lost in integration ringing
The whole CI run on commit 5e8bd63 gave no park figure at ff_1v98_85: the park bench's entry
current from 1 to 2 us read as no current drawn. From park.dat: at steps of 0.5 to 5 us,
i(vsupply) alternates between about +5.2 and -5.5 uA from point to point, and from 10 us to 1 ms
it sits at -5.45 uA on every second point; the supply's 1 ohm and the macro's capacitance make a
mode far faster than the step, which trapezoidal integration leaves undamped, so an average over
a window was the ringing's residue (the first cut's 0.053 uA was taken the same way and may
have been such a residue; its waveforms were not read again). Fix: the park
bench integrates with gear, which damps such a mode. Same run with gear (`signoff sim
signoff/least.toml park --corner ff_1v98_85 -j 1`, extracted column): current smooth, 0.163 uA
from 1 to 2 us, 0.098 uA settled at 1 ms, no node high.

## Margin ramp too short for the planted reference fault
In the same CI run the planted fault replica_ratio (reference at twice its ratio) was not caught:
21 of its 80 margin runs gave no value, since the read-0 decision did not flip before the ramp's
top of 14 uA (at ss_1v62_m40, -40 C, the flip came just after the peak). A run with no value is
an error, not a failed row, so the fault did not turn the row from pass to fail. Fix: the ramps
run from -6 to 30 uA at the same slope. With the fault (`signoff sim signoff/least.toml margin
--corner C --samples 3 -j 2`, in a patched copy) every run gives a value: read-0 margins up to
21 uA at ff, -40 C; read-1 margin sigma/mean 0.239 at ss_1v62_m40, 85 C, against 0.2.

## VB start-up past 200 ns at sf_1v62_85
The whole CI run on commit 5e8bd63 gave bias_startup_ns 218.9 ns at sf_1v62_85 against 200 ns
(wake 165.0 ns, no wrong read); the same run alone (`signoff sim signoff/least.toml wake --corner
sf_1v62_85 -j 1`, extracted column) gave the same. From wake.dat: the start-up pull-down leaves
PBIAS about 10 mV above its final value at 150 ns, and the line then creeps down with a time
constant near 160 ns (m0's gm, about 67 uS at sf, 85 C, against 11 pF of column gates), VB
following it. Attempts, each with the wake bench at sf_1v62_85 and the psr bench at ss_1v62_m40
(extracted column, `-j 1`), on cells/lst_ibias.sp in scratch copies:
- A line diode four times m0, fed 40 uA by a mirror of the pin copy, the pin isolation kept:
  238.9 ns. Through the isolation the pin follows the line, so the copy's current follows the
  diode's and the added gm cancels.
- The pin detached from the line (isolation and bypass removed), a copy of the pin current
  times eight into a diode eight times m0: 98.9 ns at sf and 118.9 ns at ss, and the quiet
  psr run's VB drift fell from 4.3 to 1.7 mV; but psr_vb_ripple_mv rose to 14.3 mV. When the
  ripple starts, the supply's mean rises 50 mV and the pin's 0.5 pF lags it through m0 (about
  7.5 ns); the charge that m0 carries to it, 25 fC, reaches the line eight times over through
  the copy, faster than the line can absorb it: VB jumps 17 mV and recovers over 40 ns, into the
  bench's window. The disturbance is the supply step times the pin's time constant over the
  line's, so a faster line is a larger onset error.
- The same with the copy's gate filtered to VDD (50 kohm, 0.85 pF, bypassed from start to
  BOK): 158.9 ns at sf, but the wake went to 205 ns (sf) and 225 ns (ss), the bypass handing the
  filter's power-down charge to the pin, and psr_vb_ripple_mv 20.1 mV: under ripple the pin's
  mean shifts (m0 rectifies the ripple it cannot follow) and the filter, which does not, carries
  the shift to the line.
- The same as the second, with 0.85 pF on the copy's nfet diode: 118.9 ns, psr 16.2 mV.
- The design of commit 5e8bd63 with the start-up pull-down aimed at 98 % of the pin copy in
  place of 90 %: 158.9 ns, but the pull-down overshot (VB 15 mV low at the end of the wake-up
  in the psr bench, creeping back) and psr_vb_ripple_mv rose to 11.1 mV.
- The same with the pull-down aimed at 94 %: 198.9 ns at sf_1v62_85 and 158.9 ns at fs_1v62_m40
  (met, by one 20 ns sample at sf), but psr_vb_ripple_mv 10.13 mV at tt_1v80_27 and at
  ss_1v62_m40, against 10.
Each faster landing of the line moved VB's wake-up tail into the psr bench's window. The design
of commit 5e8bd63 is kept (psr_vb_ripple_mv 9.15 mV at tt and 9.48 mV at ss), and
bias_startup_ns stands in the pending list with its best figure at sf_1v62_85, 218.9 ns. What is
left to try: matched copies (drain voltages held equal by cascodes, as the review's A19 asks)
with a line driver that is on only between start and BOK, so that the line is fast while waking
and the pin's charge is not multiplied under ripple.
A review by reading of the line-driver versions (findings A18 to A23 in the review table) came
to the same points from the other side (the filter's charge at start, the copies' drain-voltage
error, the onset under ripple).

A later review of the built macro (findings E1 to E3) showed both halves of this entry wrong.
The wake bench took VB's final value at 430 to 470 ns while VB was still rising, so against its
flat final value the row was about 260 ns at sf and about 220 ns at tt, not 218.9 and 198.9 ns
(Design failures, "VB start-up judged against a final value still rising"). And the attempts
above seemed to cost ripple because the psr bench's window held the wake tail and a 50 mV
supply step (Design failures, "Ripple bench measured the wake tail and a supply step"). The
line's tail is C_line (1/gm0 + R_iso), about 9.4 pF times (13 + 3) kohm at sf. Fix: the pin
current and M0 scaled together by four (IBIAS 40 uA, M0 four repeated instances of the W 10
diode), so PBIAS and every column current stay as they were and the tail falls to about 50 ns;
the pin-settled wait shortened to the faster pin; the pull-down aimed at 95 % of the pin copy.
Wake bench on the extracted column with the flat-final-value measurement (`signoff sim
signoff/least.toml wake --corner C -j 1`, post-processed by the measurement of commit 3965c45):
bias start-up 107.5 ns at tt_1v80_27, 127.2 ns at ss_1v62_m40, 92.5 ns at ff_1v98_85, 129.9 ns
at sf_1v62_85 and 118.3 ns at fs_1v62_m40, tail 44 to 70 ns, the last quarter drifting under
0.01 mV, wake 164.3 to 165.5 ns (185.5 ns at fs before; cells of commit 380724b, unchanged up to the
merge 3965c45 on which ss and fs ran); with the pull-down still at 90 % (commit
3aa55b2) sf gave 152.7 ns. The psr bench with ripple from power-on (commit 3965c45): VB 8.43 mV
pk-pk at tt and 8.92 mV at ss against 10, each ripple period 6.8 to 8.5 mV with its read at ss,
met but short of the plan's 5 mV design figure. The whole run's figures are in the README.

## Logic bench: unknowns counted on known outputs
The first run of the logic bench (tb/logic/seq_tb.sv) counted 3588 failures, most of them
unknown sequencer outputs while every value it printed was 0 or 1. Icarus Verilog 13's $isunknown returns 1 for a
concatenation of known bits ($isunknown({a, b}) with a = 0 and b = 1 gives 1; on a vector
variable it is right). The bench and the model now test for unknowns by XOR reduction,
(^v) === 1'bx.

## Logic bench: a refused read and the power-down clear counted as two Q edges
The rule that Q moves once a cycle then counted 16 failures at each PD entry: in the drain
cycle the refused read sets Q to X and the clock gate closing sets it to 0. The clear is a rule
of its own (Q low with the clock gate closed), so only moves with the gate open count towards
once a cycle.

## Logic bench: the rise counter raced the steps that waited on it
The next run counted one failure, "release taken at k+3: CKEN rose: rise 833, expected 832".
The rise counter moved in an always block on the CLK rise, and a step waiting for rise n on the
same edge could read the old count and wait a rise more: PD fell at 16605 ns instead of
16585 ns (node values printed from 16.50 to 16.79 us). The counter now moves in the clock
generator before CLK rises. `tclsh tb/logic/run.tcl`: failures = 0, reset_unknowns = 0; eleven
hand-made faults in copies of rtl/lst_seq.sv (one-stage synchroniser, RDY without BOK, BOK on
one stage, CKEN dropped with EN, no drain state, a short count, the bias not held by reset or
not raised by PD, outputs at the rise, PD ignored in the wake count, synchroniser reset to 0)
gave 7 to 753 failures each, and three in the model (accesses without EN, Q not cleared in
power-down, BOK not holding itself) 1 to 2240.

## Sequencer flow: delay cells as port buffers
The first run of the stock OpenROAD flow on the sequencer (make finish with flow/config.mk)
routed clean, but the port buffers that the flow inserted were delay cells (clkdlybuf4s15_1).
Timed at the slow library (ss 100 C 1.60 V) on that run's routed layout and extracted SPEF
(OpenSTA, the flow's SDC), CKEN left the block with a 0.77 ns edge into its 50 fF load, and PD
reached BIAS_EN with 0.78 ns of slack against its 2 ns budget. The flow picks the port buffer
itself unless told. flow/config.mk now names sky130_fd_sc_hd__buf_2 (BUFFER_PORTS_ARGS); the CKEN
edge became 0.40 ns and the worst setup slack at the slow corner 0.99 ns
(`signoff sim signoff/least.toml flow -j 1`, routed and extracted layout). Timed on that layout,
the cold library at the same supply gave 0.93 ns: at 1.60 V it is the slower one for this block,
so flow/config.mk now takes ss -40 C 1.60 V as the slow corner.

## Sequencer flow: per-corner slack command
The first per-corner report step called report_worst_slack -corner, which this OpenROAD lacks
(STA-0562; its corners are scenes), so the flow's final report stopped. flow/corners.tcl now runs
report_checks -scenes CORNER, max and min, and flow/run.tcl takes the worst slack of each type;
the smaller of the two corners must equal the stock report's worst slack over both.

## Macro benches read the access short at 0.5 ns steps
The model bench's first transistor read ran at the macro benches' 0.5 ns step limit and gave
5.84 ns (Q rising) and 5.65 ns (Q falling) at tt_1v80_27, against 6.14 and 6.12 ns from the
model, whose parameters come from a one-column run at 50 ps steps: 8.3 % apart. The transistor
waveform showed why: the points around each Q edge lay 0.3 to 0.45 ns apart, Q went from 0 to
1.33 V in one step and rang to 1.89 V (values printed from 255 to 258 ns), so the 50 % crossing
was interpolated across the edge. The same deck at 0.1 ns steps gave 6.19 and 6.18 ns, and with
`.option trtol=1` 6.13 and 6.11 ns (3833 and 2778 points against 1521; each run about 1.6 times
as long). At 0.2 ns steps it gave 6.26 and 6.24 ns (2357 points, 297 s against about 500 s at
0.1 ns). The model bench's read now runs at 0.2 ns steps, a compromise with CI's time, and its
worst access is judged as the project row read_access_fine_ns (at most 10 ns) at every corner. The macro bench (row
read_access_ns) keeps its 0.5 ns steps, so its figures are about 0.35 ns short at tt; the model
bench's figure is the one to quote. At 0.1 ns steps the macro bench would take about 35 minutes a
corner, which CI's time does not allow.

## Datasheet plot title run as a command
The first loop plot's title quoted the run's command in backquotes, and gnuplot ran it, as it
runs any backquoted text in a string: `signoff sim signoff/least.toml loop --corner C, each
corner` started and stopped on an unknown argument. tools/plot_datasheet.tcl now writes titles
with neither backquotes nor double quotes and refuses a title that holds one.

## Margin histogram without its samples
The first margin histogram read the run's spec/values.csv, which holds each row's mean and
sigma/mean alone, so it had three values to plot. The histogram now reads read1_margin_ua and
read0_margin_ua from each sample's post.log in the run folder (`signoff sim
signoff/least.toml margin -j 1 --out build/datasheet/margin`, commit 09f694f).

## Model bench stopped at commit 09f694f
`signoff sim signoff/least.toml model --corner tt_1v80_27 -j 1 --out
build/datasheet/model-tt_1v80_27` on commit 09f694f ended with "model bench: model: time
3.495e-7 outside the waveform (0 to 3.4e-07)": the model's read bench wrote 340 ns, and the
measurement of its accesses, taken from the wake bench's stimulus, asks for 349.5 ns. The block
runs before it (bias, slice) had ended, so the datasheet's read plot is from that run's slice.
Mended by commit a4a7d01, whose model bench measures the wake bench's accesses only up to
cycle 15, the last read that the short runs hold; the same command on commit b2c68f6 ran
through (access_error_pct 1.99 at tt_1v80_27).

## VB past 10 mV under slow or large supply ripple
The long ripple sweep (`make psr-sweep`, commit 592122a, extracted column) holds VB within
10 mV only under 100 mV at 100 and 500 MHz. Under 100 mV at 10 MHz VB moves 15.7 mV (tt) and
16.2 mV (ss), since it follows the supply once the ripple is slower than its decoupling (a
100 mV step lifts it 13 mV); under 200 mV it moves 19 to 23 mV, part of it the drift of its mean
after the ripple starts, and at ss_1v62_m40 and 100 MHz the access is 16.8 % slower. The
specification binds these limits at 100 MHz and 100 mV alone, where they hold (9.15 and
9.48 mV). Not mended; the points stand in the datasheet's sweep table.

## Strobe copy with the absent latches as capacitance, withdrawn
To shorten the strobe mismatch run, the twelve data-out latches of tb/strobe.sp that see no
column were replaced by 52 fF on SE (their strobe gate area at about 8.5 fF/um2). Two samples at
ss_1v62_m40 (`signoff sim signoff/least.toml strobe --corner ss_1v62_m40 --samples 2 -j 2`)
gave 1.4401 and 1.4898 ns against 1.4085 and 1.4577 ns with the latches: SE came 30 ps later, so
the capacitor overstates their load and the bench reads the slack long. The latches were put
back; the run was cut instead by steps of at most 0.1 ns, which read the slack shorter.

## Model read bench: every access took the file's last line
The model's first read run (tb/model/read_tb.sv) returned a wrong bit at the first accepted read.
Each line of the stimulus file was applied in a process forked with join_none, whose arguments
are read only when the parent waits, so every process took the last line's access. The bench
now applies the accesses in order from the one process that reads the file, waiting until each
one's time (`iverilog` and `vvp` by hand on tb/stim/wake.exp: reads of words 10 to 15 correct).

## CI over 120 minutes: the planted faults one core each
The whole run on commit fed6c5c took 128.4 minutes, 24.5 of them in the planted faults. Each
fault reruns every point of its row in a copy of the project, and with three faults at five
simulations at a time each rerun gets one core: dummy_wordline ran the model bench at its five
corners one after another (about 5 minutes each at tt_1v80_27 alone) and replica_ratio the 80
margin runs of both temperatures. Fix: each fault is aimed at a project row that is the part of
its locked row where the slip shows most, with runs that the locked row already makes. With the
patches applied to copies of commit a7f67dd, `signoff sim signoff/least.toml model --corner
ss_1v62_m40` gave access_error_pct 27.9 % (19.8 % at sf_1v62_85), so dummy_wordline now fails
model_access_error_slow_pct (the model row at ss_1v62_m40), and `signoff sim signoff/least.toml
margin --corner ss_1v62_m40 --samples 40 --at temp=85` gave a read-1 sigma/mean of 0.54, so
replica_ratio now fails margin1_hot_sigma_over_mean (the read-1 margin row at 85 C). The whole
run on a clean clone of commit abb5fd0 (`.ci/run`) caught all three faults in 343 s, each rerun
at -j 1 as its run.log.cmd shows, with the same two figures, and took 95.2 minutes in all.

## VB start-up judged against a final value still rising
The wake bench took VB's awake value as the mean of its samples at 430 to 470 ns, while VB
still rose to the end of the 650 ns run. At sf_1v62_85 (`signoff sim signoff/least.toml wake
--corner sf_1v62_85 -j 1`, commit 58a2d25) it printed t_vb_settle_ns = 218.9 ns against
1.0996 V, while VB read 1.1011 V at 650 ns. The bias line's tail had a time constant of about
145 ns, so the run held only four of them after release, and its last 150 ns still rose by
0.49 mV. Fix: the final value is the mean of VB's level in the last 2 ns of each cycle over the
last quarter of the run after release. The bench prints no settling figure while that quarter
drifts by more than 0.2 mV, or while the run is shorter than five time constants of the tail
estimated from the last three quarters. It judges every point before the first accepted read
and each cycle's last 2 ns, so the figure is resolved within a cycle. On the same waveform it
then printed no figure (drift 0.489 mV, tail 144.6 ns; commit bc2b1a2); against the final value
extrapolated from that tail, VB was within 5 mV about 260 ns after release. The bias line was
then shortened (Design failures, "VB start-up past 200 ns at sf_1v62_85").

## Ripple bench measured the wake tail and a supply step
The psr bench started its ripple 189 ns after the PD release and ran it from vdd to vdd + 0.1 V,
so the supply's mean stepped by 50 mV inside VB's window (265 to 435 ns), which also held the
end of the bias start-up. Fix: the ripple runs from power-on, so the bias wakes under it, and
VB's peak-to-peak is taken over whole ripple periods from 200 ns after release to the end of
the reads; the quiet run prints VB's movement over the same window (vb_quiet_pp_mv). With the
10 uA bias (`signoff sim signoff/least.toml psr --corner ss_1v62_m40 -j 1`, commit 6b4cde5,
extracted column) VB moved 13.81 mV from 260.4 to 430.4 ns against 10 mV, each period alone
6.0 to 7.2 mV: VB's mean still rose 6.1 mV over the window (2.7 mV on the quiet supply), the
bias line still settling 200 ns after release. At tt_1v80_27 the same bench gave 9.99 mV. The
shortened bias line (40 uA pin) is the fix of the circuit. The sweep's 1 MHz point has no whole
period in the run after the bias has settled, so it gives no VB figure, and the sweep's table
says so.

## Loop margin with the drawn column's wiring
The loop bench loaded RBL with an estimated 7.2 fF and nodes A and Y with nothing; the drawn
column has 56.3, 23.4 and 17.0 fF (52.1 fF on VB). With the extracted totals the margin is 10
to 12 degrees lower: 55.2 deg at ss_1v62_m40 and 53.8 deg at ff_1v98_m40_rchigh, both in a read
of 0, against 65.8 and 65.5 printed before (`signoff sim signoff/least.toml loop --corner C -j 1`
and signoff/crossings.toml, commit 1a3482e). Fix: the bench carries the extracted totals; every
corner still exceeds 45 deg.

## Loads estimated at a 5 um pitch
The global lines had 80 um of wire (12 fF) against the 224 um that sixteen 14 um columns span.
The dummy wordline had one extracted segment and 12 fF against a read wordline's sixteen
segments (43.5 fF). The strobe copy loaded twelve absent columns' PBIAS with 3.8 pF, where one
extracted column presents 0.47 to 0.50 pF (tb/blocks/line_loads.sp, commit 1a3482e). Fix: 34 fF
lines, 40.8 fF on the dummy wordline, and absent-column loads from that block deck. SE comes
0.107 ns later at tt in the strobe bench; the macro bench's access at ff_1v98_85 rose from 5.41
to 5.95 ns (commit c24236d, default trtol), a shift that the 0.5 ns steps of that bench cannot
resolve alone.

## make tt stopped at once on a fresh clone
tt, corners and mc did not build the drawn column, so in a fresh clone every row stopped with
"there is no file build/layout/lst_column.gds", and a long run printed nothing for half an hour.
Every simulating target now builds the sequencer, the netlists and the column first and says
what it runs, where and about how long. A fresh clone of commit 1a3482e then ran `make tt` in
27 minutes with 0 bit errors.

## Precharge measure found the write's own sag
In tb/blocks/array_write.sp the high bitline sags below 90 % of VDD while the cell flips, so a
recovery measure counted by crossings found the wrong edge. Each recovery is now searched for
from its own precharge start.

## Macro bench's access at 0.5 ns steps, the truncation tolerance
The locked row read_access_ns read about 0.35 ns short (Design failures, "Macro benches read
the access short at 0.5 ns steps"). A shortened copy of the macro bench with 0.1 ns breakpoints
over its reads gave the reference (scratch decks, not committed). Against it, at tt_1v80_27:
the default tolerance read every Q edge 0.53 to 0.75 ns early (worst access 5.66 against
6.21 ns, 3328 time points), SE rising 0.37 ns early and Q going from 0 to 1.50 V in one step;
gear integration 0.15 to 0.17 ns early (4355 points); gear at 0.25 ns steps 0.06 to 0.08 ns
early (5294); trtol=2 the worst access 0.028 ns early and every edge within 0.120 ns (5052);
trtol=1 every edge within 0.033 ns (6534). At fs_1v62_m40: trtol=1 every edge within 0.044 ns,
trtol=2 the worst access 0.027 ns early and every edge within 0.124 ns. With trtol=2 in
tb/macro.sp the whole CI run on commit 2bcf5b8 (`.ci/run` on a clean clone) lost four of the five
corners of the macro bench to its 45-minute limit, five at a time on 8 cores; sf_1v62_85 finished
just inside it with 14035 time points and 6.525 ns. The run was stopped, and the macro bench is
back at the default tolerance, so read_access_ns still reads short (finding E7, open): the
cost that the whole bench can carry within CI's 120 minutes is not yet found. trtol=1 would hold
every edge within 0.05 ns for about twice the points of trtol=2. Left to try: extra time points
over each read's sense and Q edges alone (a breakpoint source), which the reference runs used. The power-down bench's
current at ff_1v98_85 with gear integration gave 0.4664 uA against 0.4673 uA with the
trapezoidal default (pd bench, commit 58a2d25 cells), so its figure needs no change.

## Macro bench slower after the loads of the 14 um pitch
In the whole run on commit 0e52e34 (`.ci/run` on a clean clone) each corner of the macro bench took
32 to 35 minutes by its run folder's times, five at a time on 8 cores, against 20 to 22 minutes in
the run on commit abb5fd0. The loads of the 14 um pitch add capacitors, not nodes, and the 40 uA
bias adds six devices to about 4000, so the difference is the machine's speed on the day, as in
the run on fed6c5c (37 to 39 minutes for the deck that took 21 to 23 in the a504caf run). The
bench's limit went from 45 to 60 minutes.

## CI over 120 minutes on commit 0e52e34
CI did not finish within its 7200 s. The clean-clone run of the same commit on this machine shows
why, from its run folders: the macro bench's five corners took 32 to 35 minutes, the wake bench 9
to 12, the psr bench 14 to 15, the pd bench 21 minutes at ff_1v98_85 and more than 33 at the other
corners, and 74 minutes in, power, the model, start-up, pdphase, park and the 120 strobe samples had
not begun. About 26 macro-scale runs of 4.1 GB each, five at a time, and 120 strobe samples of
45 to 130 s each set the time; on a slow day the whole run takes about 140 minutes. Fix, in part:
the macro-scale benches step up to 2 ns where no time is measured (pd bench 1054 s against
1424 s at tt_1v80_27, 5454 against 7180 time points; power bench 5195 against 5968 points), and
the macro and model benches take fine steps over the reads alone (next notes). The whole run on
commit b0f0250 (clean clone) was stopped by hand 85 minutes in, after the macro (46 to 50
minutes a corner), margin (about 5), psr (22 to 23) and wake benches (23 to 24): the psr bench,
unchanged, took half as long again as on 0e52e34, so the machine ran slower that day, and the
ticks of that commit cost more than measured on a short copy (next notes). Not mended: no whole
run of the final commit has ended; the strobe samples, most of whose time is set-up, and the
count of macro-scale runs remain the places to cut.

## Macro bench's access: time points over each read
The default truncation tolerance at 0.5 ns steps read every Q edge about 0.5 ns early, and a
tighter tolerance for the whole run cost too much time ("Macro bench's access at 0.5 ns steps, the
truncation tolerance", above). A source of its own in the macro and wake stimuli, generated by
tools/gen_stim.tcl, now puts a corner every 0.2 ns from 0.5 ns to 8.9 ns after each read's CLK
rise, and the rest of the run steps up to 2 ns. On the 712 ns copy of the macro bench (scratch
decks, `signoff sim` on commit 2de5b0f cells), against corners every 0.1 ns from 0.5 ns before
each CLK rise to 9.5 ns after it: every Q edge within 0.016 ns at tt_1v80_27 (worst access 6.296
against 6.311 ns, 4164 against 6262 points) and within 0.013 ns at fs_1v62_m40 (6.895 against
6.900 ns). The same copy at the old 0.5 ns steps read 5.781 ns, 0.53 ns short, in 3387 points and
719 s, against 791 s with the ticks. The model bench's transistor read with the same ticks gave
6.179 ns at tt against 6.182 ns at 0.1 ns steps throughout; at 0.2 ns steps throughout, as it ran
before, it read 6.292 ns, 0.11 ns long. Ticks from 1 ns before the CLK rise read it 0.055 ns long
and were not kept. `.options bypass=1` saved 9 % of the time but moved the access by up to 0.095
ns and was not kept.

## Tick source: five time points a corner in the whole macro bench
In the whole run on commit b0f0250 (`.ci/run` on a clean clone) the macro bench held 16183 time
points at tt_1v80_27 and 16371 at fs_1v62_m40, against 9345 at 0.5 ns steps in the run on 0e52e34,
and each corner took 46 to 50 minutes, five at a time (32 to 35 on 0e52e34). The 712 ns copy that
chose the ticks held seven reads and gained 23 % in points and 10 % in time; the whole bench holds
44 reads. After each breakpoint ngspice restarts at a tenth of the gap to the next one and doubles
from there, so each 0.2 ns tick costs four or five points (at fs around 1256.1 ns: steps of 12,
25, 48, 83 and 32 ps). The ticks over the wake bench's 22 reads likewise took it to 23 to 24
minutes. Fix: corners every 0.4 ns, which hold the steps under about 0.15 ns. On the 712 ns copy
against the 0.1 ns reference, every Q edge within 0.044 ns at tt_1v80_27 (worst access 6.280
against 6.311 ns) and within 0.037 ns at fs_1v62_m40 (6.867 against 6.900 ns), in 3544 and 3584
points, against 4164 at 0.2 ns and 3387 without ticks; corners every 0.3 ns gave 0.013 and
0.050 ns in 3769 and 3802 points. The wake bench is back at 0.5 ns steps without ticks (its
figures are not Q edges near a limit), and the model bench's read takes the wake pattern's ticks
from tb/stim/wake_ticks.sp. The whole macro bench with these ticks has not yet been run.

## Strobe samples spent most of their time on the operating point
Single runs of each bench on commit a23b30a (`signoff sim signoff/least.toml BENCH --corner C -j 1`,
five to seven runs at a time on 8 cores) took: macro 31.2 minutes at tt_1v80_27 (12325 time
points), pd 13 at ff_1v98_85 (5400), power 15 (5194), psr 13.0 (two runs of about 3100), pdphase
13.8 at ff_1v98_85 (12925), startup 9.8 (three runs, 8308 in all), wake 8.6 (3128), model 6.3
(its transistor read 5.2), park 6.0, hold 0.5, a margin sample about 12 s and a strobe sample 66 to
81 s. With five at a time that is about 540 simulation-minutes, some 110 minutes of CI on such a
day. A strobe sample at ss_1v62_m40 (rusage in a scratch copy of its deck) set up in 10 s, ran its
40 ns transient in 13 s and spent 38 s on the operating point: direct Newton failed and dynamic
gmin stepping took 573 iterations. The margin bench's operating point did the same (about 4 of its
12 s). Fix: both decks include a .nodeset of every node (tb/stim/strobe_nodeset.sp,
margin_nodeset.sp), each a fraction of vdd, generated by tools/gen_nodeset.tcl from a nominal run
at ss_1v62_m40 (`make nodesets`). The operating point then converges in a few iterations at
ss_1v62_m40, ff_1v98_85 and sf_1v62_85 with no gmin stepping, and a strobe sample takes 32 to 41 s.
Two mismatch samples at each of the three corners (`signoff sim signoff/least.toml strobe --corner
ss_1v62_m40,ff_1v98_85,sf_1v62_85 --samples 2`) give the same decision slack within 4.5 ps of the
runs without it (0.8753 against 0.8708 ns at sf_1v62_85, sample 2), and the margin samples
(`signoff sim signoff/least.toml margin --corner ss_1v62_m40,ff_1v98_85 --samples 2`) the same
margins to 1e-9 uA. A first version of the guess also held the nodes of the deck's voltage sources,
and the margin bench's operating point then stopped with "doAnalyses: out of memory"; the
generator now leaves those nodes out. The column's sign-off (signoff/column.toml) now runs beside
the macro's in `make test` rather than before it. The whole run on commit d69cbdb (`.ci/run` on a
clean clone, empty HOME) then ended SIGNOFF PASS with all 51 rows met in 7232 s, still 32 s over
CI's 120 minutes: 6835 s for the rows and 375 s for the planted faults, 566 simulation-minutes by
the run folders (macro 167, pd 76, strobe 75, start-up 56, wake 49, model 35, pdphase 33, psr 28,
margin 20, power 17, park 7, the rest under 3). Not mended: CI's time.

Tried on the same commit and not kept, each on an 800 ns copy of the macro bench at tt_1v80_27
(scratch decks, 12 reads, against the bench's own settings: 5066 time points, 22900 iterations):
`.options abstol=1e-10` (5089 points, 22855 iterations) and with `vntol=1e-5` as well (5087,
22236), which left the Newton iterations at about 4.5 a point; input and clock ramps of 0.3 ns
instead of 0.1 ns (4876 points, 4 % fewer); the tick source's corners only from 3.3 ns after each
CLK rise (4759 points), which moved every Q edge 67 to 73 ps later, and only from 4.7 ns (4548
points), which moved them by up to 471 ps. The ticks stay from 0.5 ns. In the strobe bench, the
same tick source over its two reads with steps up to 2 ns elsewhere (scratch copy of sample 1 at
ss_1v62_m40) read the decision slack 1.4327 ns in 313 time points, against 1.3953 ns at its 0.1 ns
steps (439 points) and 1.4044 ns at 50 ps steps: 28 ps long, so the bench keeps its 0.1 ns steps. A shorter power-down in the
pd bench was not tried: its supply current was still falling through the 1 us (next note).

## Power-down current still falling in the pd bench's window
In the pd bench at ff_1v98_85 (`signoff sim signoff/least.toml pd --corner ff_1v98_85`, commit
a23b30a) the supply current averaged 4.25 uA over 410 to 530 ns, 0.92 uA over 530 to 650 ns, 0.34
uA over 650 to 950 ns and 0.22 uA over 950 to 1250 ns, with the clock and inputs running; the
bench's figure, 0.4745 uA, is the mean over 500 to 1250 ns. The park bench, with the clock parked,
reads 0.0985 uA after 1 ms. So the pd bench's figure is the mean of a tail and overstates the
settled current; the row holds with it (at most 2 uA, stretch 1 uA). Not mended: the bench keeps
the plan's 1 us of power-down; a settled figure with the clock running would need a run some
microseconds long, and the park bench gives the settled current with the clock parked.

## CI over 120 minutes on commit d912811
CI did not finish within its 7200 s. A clean-clone run of the same commit on this machine (`.ci/run`,
empty HOME) ended SIGNOFF PASS in 9482 s, 2250 s more than the same benches on commit d69cbdb, so
the machine ran slower that day. By the run folders' times it held about 760 simulation-minutes
(macro 223, strobe 104, pd 87, start-up 65, wake 59, pdphase 43, model 39, margin 37, psr 36, power
19, park 7, hold 4), five at a time, and then 12 minutes of planted faults, set by the replica fault's
40 margin runs one after another on its one core. With the settings that signoff gives ngspice, a
macro-scale run sets up in about 73 s and holds 4.1 GB (the macro deck at tt_1v80_27, tran cut to
1 ns), so the transients set the time: at about 0.17 s a time point, 63 % of it in device
evaluation. Fix, in part: the start-up and pdphase benches step up to 2 ns, as the pd and power
benches do, since they count words, bits, edges and samples and measure no time (same figures, 16
and 18 % fewer time points, at tt_1v80_27 and ff_1v98_85); the margin bench steps up to 0.5 ns
(three samples at each of its row's corners within 0.013 uA of 0.2 ns steps, 6 s a sample against
14 s); and the model bench runs its transistor read beside its block runs and the model (same
figures at tt_1v80_27, 417 s against 493 s). Each was run with `signoff sim` at the corners named.

Tried and not kept: a 24 GB swap file and seven macro-scale runs at once (seven wake runs at
tt_1v80_27 with signoff's ngspice settings, 15.1 minutes each against 11.8 at five in the CI run),
9 % more runs an hour, too little for a swap file on a machine whose disk is not known; a
compressed swap device (lz4) held the runs' memory at only 1.24 to 1; the twelve data-out latches
of the strobe copy's absent columns as one instance with m=12, which read the decision slack 64 to
69 ps shorter in two samples each at ss_1v62_m40 and sf_1v62_85, so the copy keeps twelve. Not
mended: the macro bench (five corners, about 45 minutes each) and the pd and wake benches keep
their time points, which the access and settling figures need. The whole run on commit 6f40b9d
(`.ci/run` on a clean clone, empty HOME) then ended SIGNOFF PASS with all 51 rows met in 9089 s on
this machine: 8603 s for the rows and 465 s for the planted faults (714 s before), the margin
bench 19 simulation-minutes (37 before) and every figure as before but the margins, which moved
by at most 0.0021 uA in mean and 0.00016 in sigma/mean. The start-up, pd and wake benches took longer than on d912811
for the same or fewer time points, so the machine's speed moved more than the cuts: CI's time is
still over 120 minutes on this machine.

## CI over 120 minutes on commit 6f40b9d
CI did not finish within its 7200 s on commit 6f40b9d either (9089 s on this machine). Measured
this time, with signoff's ngspice settings: a macro-scale run's 4.1 GB is the kit's binned models,
copied for every device. A deck of 400 nfet_01v8 instances held 331 MB, and 33 MB when the
subcircuit held one of the 48 bins, with or without ngspice's hsa behaviour, nf on the instance or
wnflag; so each device evaluation reads a model copy of its own from memory, and a run spends
about 7 us a device an iteration. Fix, in part: the Makefile exports
GLIBC_TUNABLES=glibc.malloc.hugetlb=1, which puts ngspice's heap on transparent huge pages (the
machine's setting is madvise). The macro deck cut to 400 ns at tt_1v80_27 took 294 s alone
against 356 s without, and 345 to 353 s against 374 to 389 s five at a time, in the same 1596 time
points; signoff passes the variable on to ngspice (seen in the environment of the ngspice
processes that `signoff sim` started, 8.7 GB of huge pages over three runs). The strobe bench's first read comes at 2 ns, not 10 ns, after its operating point,
which holds the clock low: two samples at ss_1v62_m40 read the same slack to 1e-8 ns, in 360 time
points against 440. The whole run on commit de0ef74 (`.ci/run` on a clean clone, empty HOME)
ended SIGNOFF PASS with all 51 rows met in 7492 s: 7090 s for the rows (8603 before), 372 s for the
planted faults (465); by the run folders the macro bench took 174 simulation-minutes (202), pd 86
(99), strobe 73 (108), start-up 58 (65), wake 53 (66). Every figure equals the 6f40b9d run's but
the strobe samples', which moved by at most 0.011 ns, their least (0.7927 ns at sf_1v62_85 sample
33) by under 1e-6 ns.

Tried and not kept: the wake bench at steps up to 2 ns (`signoff sim` at sf_1v62_85: 2565 time
points against 3060, the wake-up 163.95 against 165.17 ns, but VB's settling 137.34 against
130.14 ns, so coarse steps move a locked row's figure); `.options bypass=1` on the pdphase copy
cut to 300 ns at ff_1v98_85 (71.1 s against 77.7 s, 8.5 %, for benches that hold about 15 % of the
work, not worth a second numerical setting); transparent huge pages set to always for the machine
(330 s alone for the 400 ns copy, most of the heap still in small pages); and a sine source on a
capacitor, gated over each read, in place of the tick source (in a deck of its own at 800 MHz, 56
time points over an
8.4 ns window with steps up to 0.25 ns, against about 108 for the ticks' steps under 0.15 ns; a
finer sine would come near the ticks' count). Not mended: CI's time on this machine is still over
120 minutes. What is left is work the benches need: most time points follow the circuit's own
edges, and each macro-scale bench starts with the same power-on and wake-up of about 240 ns.

## CI over 120 minutes on commit de0ef74
CI did not finish within its 7200 s on commit de0ef74, which took 7492 s on this machine. Measured
this time, with signoff's ngspice settings, on copies of run folders from `signoff sim` at
tt_1v80_27 (commit 9caf975 cells; a run folder's run.sp, cells.spice and .spiceinit run by ngspice
in a folder of its own):

- Where the time points go: in the pd bench (5454 points), 1254 lie in the first nanosecond after
  a CLK rise, 1322 in the first after a fall and 982 in the one after the inputs change (3 ns after
  the fall); in power-down the bench takes about 50 points a cycle, about 40 of them on those three
  breakpoint clusters (ngspice restarts at a tenth of the step before each corner of a ramp, then
  doubles). The macro bench (12325 points) takes about 99 points a write cycle and 185 a read cycle.
- Kept: a pool of 8192 reserved huge pages of 2 MiB, with glibc.malloc.hugetlb=2 in place of
  transparent huge pages. The macro deck cut to 400 ns wrote the same output to the byte; alone
  beside three other runs it took 216.7 s against 247.6 s, and five copies at once took 267 to
  311 s (the fifth mostly on ordinary pages, once the pool was spent) against 345 to 353 s on
  transparent huge pages in the same test last stop. `.ci/run` reserves the pool where the kernel
  lets it and gives it back at exit; the Makefile asks for the pool where one exists and for
  transparent huge pages elsewhere.
- Tried and not kept: the clock and every input as smooth sources (a B source with a tanh edge of
  the same mid-point and slope as each 0.1 ns ramp, which sets no breakpoint), on the pd deck cut to
  700 ns: 788 time points with the clock alone smooth and 571 with every input, against 1931, but
  ngspice then stepped 2 ns across CLK edges (CLK at 1.86 V at 420.01 ns and 0.006 V at 422.01 ns,
  no point between), since the truncation test leaves charges under its 10 fC tolerance
  uncontrolled; such a run does not resolve the edges it is there to show.
- Measured, not yet applied: the inputs changing at the CLK fall, 10 ns before the rise (the
  plan's "away from CLK rise"), so that their breakpoints fall on the clock's own. The macro deck
  cut to 900 ns (16 writes, 16 reads) read no bit error at tt_1v80_27, ss_1v62_m40, ff_1v98_85 and
  sf_1v62_85, access 6.292 ns at tt against 6.280 ns, in 4663 points against 5222 and 798 s against
  833 s (4 %); the pd deck cut to 700 ns took 1667 points against 1931 and 243 s against 264 s
  (8 %). It changes every bench's stimulus, and every figure with it, and needs a run of every bench
  before it lands.

The whole run on commit fd739b6 (`.ci/run` on a clean clone, empty HOME, 8192 huge pages reserved)
ended SIGNOFF PASS with all 51 rows met in 5888 s: 5582 s for the rows (7090 on de0ef74) and 289 s
for the planted faults (372); by the run folders the macro bench took 148 simulation-minutes (174),
strobe 66 (73), pd 57 (86), start-up 44 (58), wake 43 (53), pdphase 33 (36), psr 24 (31), each
macro corner about 27 minutes against 35. The README's results table from this run equals the
de0ef74 run's but for the commit. Not mended: CI's aim of 30 minutes.
