.subckt lst_vbias PBIAS BE BE_N VB A Y VDD VSS

* source switches, off in power-down
* l 0.25: at l 0.15 an off pfet leaks 50 nA/um at ff, 85 C
xsw_b SB BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsw_c SC BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* w 4: feeds both diode branches, and at w 1 its drop moved with the supply
xsw_m SM BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_l SL BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current sources, i_b = 15 uA, 1.5 times the pin
* offset: 38 um2 gates at w/l 17, vsd,sat about 0.18 V at ss; at 15 um2 m5 against m6 gave
* half of the read-1 margin's spread at ss, 85 C
* the gates hold the pbias line to vdd against the pin, which lags a supply step through the pin
* isolation: at 35 um2 of gate a column the line lagged by 7 mV under ripple
* w 25.5 at l 1.5: the pin diode is at l 1, and w 22.5 gave 12 % less current
xm5 VB PBIAS SB VDD sky130_fd_pr__pfet_01v8 w=25.5 l=1.5 ad=7.4 as=7.4 pd=51.58 ps=51.58
xm6 VC PBIAS SC VDD sky130_fd_pr__pfet_01v8 w=25.5 l=1.5 ad=7.4 as=7.4 pd=51.58 ps=51.58
* a sixth of m5 for each diode branch
xms VM PBIAS SM VDD sky130_fd_pr__pfet_01v8 w=4.25 l=1.5 ad=1.23 as=1.23 pd=9.08 ps=9.08
xms_2 VM2 PBIAS SM VDD sky130_fd_pr__pfet_01v8 w=4.25 l=1.5 ad=1.23 as=1.23 pd=9.08 ps=9.08

* cascode structure: mb with two twin outputs
* mb drives mb1 and mb_2 drives mb2, so node y's swing, which kicks mb2's gate, stays off vb
* diodes at mb1's density (1 uA/um, gm/id 14), so vm and vm2 are twins of vb
* every cascode pfet in its own n-well tied to its source: with the well at vdd the body
* effect carried 0.2 of every supply step into vb
xmb VG VG VM VM sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xmb_2 VG2 VG2 VM2 VM2 sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* long triode nfets, gate on vm, hold vg about 50 mV above vss
xmr VG VM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr_2 VG2 VM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cascodes of m5 and m6 in place of the resistor; vsd about v_rbl
xmb1 A VG VB VB sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmb2 Y VG2 VC VC sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* swing limits of node y, on the twin branch
* high: pfet follower from vg2, holds y 0.18 to 0.22 V under vc, so mb2 stays saturated
* l 0.18 for a v_sg 0.2 V under mb2's at the 6 uA it takes in a read-1
xlimit_high VSS VG2 Y Y sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low: nfet follower from vm2, holds y 0.2 to 0.3 V under the trip point after a read
xlimit_low SL VM2 Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling, to vss only
* vb: 96 um2, about 0.8 pF; m5's drain junction and overlap (about 14 fF) carry each supply
* step into vb
xcap_b VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vm: ms's drain junction kicked vm by 3.5 mV a supply step at 4 um2
xcap_m VSS VM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
