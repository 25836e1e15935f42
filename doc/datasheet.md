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
| hold after CLK rise | 1.0 ns | the hold bench (tb/hold.sp) changes every input 1.0 ns after the rise and finds no change taken at any corner; the latest input change still taken came 0.311 ns after the rise at ss_1v62_m40 (0.226 ns at tt), so 1.0 ns holds about 0.63 ns of margin at the worst corner (schematic, `signoff sim signoff/least.toml hold --corner C`, commit 9c378d4) |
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

MB, MB1 and MB2 are pfets, each in its own n-well tied to its source. With the wells at VDD
the body effect carried about 0.2 of every supply step into VB: 27.3 mV peak-to-peak at tt
under 100 mV of ripple in the block deck tb/blocks/sense_psr.sp. With the wells at the sources
the same deck gives 5.9 mV at tt and 7.1 mV at ss_1v62_m40 (schematic, `signoff sim`, commit
9889f5d). The macro-level figure, which includes the movement of VB during reads, is the psr
bench's row in the README.
