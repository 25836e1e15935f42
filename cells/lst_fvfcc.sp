.subckt lst_fvfcc RBL VB A FEEDBACK Y PBIAS BE BE_N OUT VDD VSS

* fvf input
* node a is split into a (m2's drain) and feedback (m1, m3 gates) so the loop can be opened; users tie them
* m1: offset, 4 um2 gate; 2 to 5 uA/um, vdsat 0.15 V under v_rbl
xm1 RBL FEEDBACK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* m2: 5 uA/um, v_gs2 sets v_rbl = vb - v_gs2
xm2 A VB RBL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* node a compensation: c_a >= 1.7 (g_m1/g_2) c_rbl with m1, m3 gates, for 60 deg
xcap_a VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy to node y
xm3 D3 FEEDBACK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 Y VB D3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* node y's swing limits sit in lst_vbias, referred to the twin of mb's branch, not to vb

* inverting amplifier
* m7 trips about 0.1 V under the balanced level of node y, still in y's high-gain range, and
* about midway between y's limits, so neither limit conducts at the trip: at w 2 it tripped
* 0.25 V under the high limit at ss, 85 C, where that limit took 0.34 uA
* switch and inverter pfet at l 0.25 for power-down leakage
xsw_8 S8 BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* m8 small: z swings rail to rail, and at 5 um2 the gates of 16 columns kicked the pbias line
* by 38 mV pk-pk in a read; same current as w 5 l 1
xm8 Z PBIAS S8 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm7 Z Y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
xm10 OUT Z VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
xm9 OUT Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps: y low, z high, out low
xclamp_y Y BE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_z Z BE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
