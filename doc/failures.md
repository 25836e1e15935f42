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
of +0.04 ns, the power bench at tt and the pd bench at fs_1v62_m40 with 0 errors. Why a cold
start with PD low leaves the bias in a wrong state has not been traced.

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
VB, and has no filter. M5 and M6 at 38 um2 of gate hold the line in place of the line capacitor.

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
