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
