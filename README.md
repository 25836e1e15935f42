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
| RST_N | in | asynchronous reset of the sequencer at power-on |
| CE, WE, A[3:0], D[15:0] | in | taken while CLK is low and latched at CLK rise; hold about 0.5 ns after the rise |
| Q[15:0] | out | changes once per read, t_acc after CLK rise, held until the next read's strobe; low in power-down |
| PD | in | 1: power-down with data kept; entry and release pass the sequencer's synchroniser; must be high from power-on until after RST_N has risen |
| RDY | out | 1: accesses are accepted; accesses with RDY = 0 are ignored |
| IBIAS | in | 10 uA sunk from the pin; the pin is opened in power-down |

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine; it is not part of
this repository. `make test` runs `signoff run signoff/least.toml` whole and then prints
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

A macro-scale transient holds about 4 GB, so `make test` runs five simulations at a time
(`JOBS`).

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file, each a hand-written subcircuit, except lst_rowdec.sp, lst_macro.sp and lst_seq.sp, which are generated (each says so on its first line) |
| rtl/ | the sequencer and its synthesis script |
| tb/ | the benches, one plain ngspice deck each; tb/stim/ holds their generated stimuli; tb/blocks/ the block decks used while sizing |
| tools/ | the generators of the typed-out netlists and stimuli |
| signoff/ | the configuration, the byte copy of the locked limits, and the pending list |
| docs/ | review table (review.md) and design failures (failures.md) |
| doc/ | the second design review (design_review.rst) |
