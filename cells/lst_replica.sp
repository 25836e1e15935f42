.subckt lst_replica PBIAS BE BE_N REFP VDD VSS

* read stack holding 1: a bitcell, written to 1 for good through its own write port
xcell VDD VDD VDD VSS RBL VDD VSS lst_bitcell

* two column clamps in parallel: each takes i_read/2, as a column's clamp during a read 1,
* so rbl sits at the columns' level and m1 keeps i_b - i_read/2
xbias0 PBIAS BE BE_N VB A Y VDD VSS lst_vbias
xbias1 PBIAS BE BE_N VB A Y VDD VSS lst_vbias
xclamp0 RBL VB A A Y PBIAS BE BE_N OUT0 VDD VSS lst_fvfcc
xclamp1 RBL VB A A Y PBIAS BE BE_N OUT1 VDD VSS lst_fvfcc
* estimated wire, a dc node: at a drawn column's 56 fF refp woke no later (tb/blocks/replica_wake.sp)
cwire_rbl RBL VSS 7.2f

* read current out of node y
* the m6 pair brings 2 i_b into y and the m3 pair takes 2 i_b - i_read, so the diode sinks i_read
* 3 uA/um like m1, so y sits near node a and m4 stays saturated
xdiode Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror REFP Y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* refp diode, twice a column's output, so each column gets i_read/2
* w 8.4, not 8: the outputs see 0.2 to 0.4 V more v_sd than the diode, 5 % more current
xsw_ref SR BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref REFP REFP SR VDD sky130_fd_pr__pfet_01v8 w=8.4 l=1 ad=2.44 as=2.44 pd=17.38 ps=17.38

* power-down: refp to vdd
xpull_refp REFP BE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
