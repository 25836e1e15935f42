.subckt lst_vbias PBIAS BE BE_N VB A Y VDD VSS

* source switches, off in power-down
* l 0.25: at l 0.15 an off pfet leaks 50 nA/um at ff, 85 C
xsw_b SB BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsw_c SC BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* feeds both diode branches; at w 1 its drop moved 2.5 mV with every supply step at ss
xsw_m SM BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local filter of the shared pbias line: the line's v_sg lags the supply by up to 9 mV at each
* 100 mV step (the pin's 0.5 pF to vss pulls it through the pin isolation), 8 % of i_b
* nfet, gate at vdd: about 30 kohm into 0.3 pF of local gates to vdd, so pb keeps a third of
* the lag at 100 MHz; pfet, gate at vss: conducts only near vdd, takes pb down at wake-up and
* holds it at vdd in power-down
xfilter_n PBIAS VDD PB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfilter_p PBIAS VSS PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current sources, i_b = 15 uA, 1.5 times the pin
* offset: 15 um2 gates; 1 uA/um, gm/id 11, vsd,sat 0.18 V at ss
xm5 VB PB SB VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm6 VC PB SC VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* a sixth of m5 for each diode branch
xms VM PB SM VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xms_2 VM2 PB SM VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* cascode structure: mb with two twin outputs
* mb drives mb1 (vg), its twin mb_2 drives mb2 (vg2): a read moves node y by 0.6 V and kicks
* mb2's gate; on a gate shared with mb1 the kick reached vb (80 mV pk-pk), on vg2 it stays off vb
* mb, mb_2: diodes at mb1's density (1 uA/um, gm/id 14), so vm and vm2 are twins of vb
* mb, mb_2, mb1, mb2 each in its own n-well tied to its source: with the well at vdd the body
* effect carried 0.2 of every supply step into vb
xmb VG VG VM VM sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xmb_2 VG2 VG2 VM2 VM2 sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* mr, mr_2: long triode nfets, gate on vm (vm2), hold vg (vg2) about 50 mV above vss
xmr VG VM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr_2 VG2 VM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mb1, mb2: cascodes of m5, m6 in place of the resistor; vsd about v_rbl
xmb1 A VG VB VB sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmb2 Y VG2 VC VC sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* swing limits of node y, referred to the twin branch so that their gate charge stays off vb
* high: pfet follower from vg2 holds y near vg2 + 0.85 V (tt), 0.18 to 0.22 V under vc, so mb2
* stays saturated; l 0.18 for a v_sg 0.2 V under mb2's; 6 uA in it during a read-1
xlimit_high VSS VG2 Y Y sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low: nfet follower from vm2 (vb's twin) holds y about 0.2 V under the trip point after a read
xsw_l SL BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_low SL VM2 Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling, to vss only
* vb to vss: 48 um2 of gate, about 0.4 pF; the supply reaches vb through m5's drain junction
* and overlap (about 10 fF), each supply step about 2 mV
xcap_b VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* vm to vss: ms's drain junction kicked vm by 3.5 mV at each supply step with 4 um2
xcap_m VSS VM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
