# LEAST datasheet

LEAST stores 16 words of 16 bits in 8T cells and reads them in current mode. A read raises one
read wordline; each cell storing 1 sinks its read current I_read from the read bitline RBL,
which the column's FVF comparator holds at about 0.3 V. The replica reference sources I_read/2
into every RBL, so the comparator sees +I_read/2 on a 1 and -I_read/2 on a 0, and its output
goes high on a 1. A dummy column, holding 1 on a dummy wordline loaded like a row, fires the
sense strobe SE a margin after its own decision, and the data-out latches capture at SE.

## Timing

| parameter | value | note |
|---|---|---|
| clock | 50 MHz nominal, about 50% duty | the access runs in the high phase |
| setup of CE, WE, A, D to CLK rise | inputs taken while CLK is low | the benches change inputs 7 ns ahead of the rise |
| hold after CLK rise | 0.5 ns | the input latches close about 0.27 ns after the rise at tt |
| read access, CLK rise to Q | see the results table in the README | |
| power-down entry | CLK must run at least five cycles after PD rises, then may stop low | bias and clock enable drop at the falling edge after the fourth rising edge |
| wake-up | RDY rises after the PD release is synchronised, three counted cycles and BOK | |
| power-on | PD high from power-on until after RST_N has risen | a start with PD low left the bias wrong in simulation; the cause is not traced |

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

## Cascode VB bias

VB is the source of MB1, whose gate VG comes from the diode MB. MB2, the matching cascode on the
node-Y side, takes its gate VG2 from a twin diode MB_2 with its own source and triode nfet, so the
swing of node Y in a read never reaches MB1's gate. The swing limits of Y are followers from the
twin branch: Y stays between about 0.3 V and 0.18 to 0.22 V under VC, and M7 trips midway. VB is
decoupled to VSS only (96 um2 of gate). MB, MB_2, MB1 and MB2 are pfets, each in its own n-well
tied to its source; with the wells at VDD the body effect carried about 0.2 of every supply step
into VB.

Under 100 mV of ripple at 100 MHz while column 0 reads 1 and 0 in turn, VB moves 4.69 mV
peak-to-peak at tt_1v80_27 and 5.64 mV at ss_1v62_m40 in the psr bench (`signoff sim
signoff/least.toml psr --corner tt_1v80_27 -j 2` and the same at ss_1v62_m40, schematic, commit
b0df38b), against 94.6 mV in the first cut. The read access under ripple is 2.8 % (tt) and 4.5 %
(ss) slower than on a quiet supply at the ripple's mean.
