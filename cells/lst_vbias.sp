.subckt lst_vbias PBIAS BE BE_N VB A Y VDD VSS

* source switches, off in power-down
* l 0.25: at l 0.15 an off pfet leaks 50 nA/um at ff, 85 C
xsw_b SB BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsw_c SC BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsw_m SM BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current sources, i_b = 15 uA, 1.5 times the pin
* offset: 15 um2 gates; 1 uA/um, gm/id 11, vsd,sat 0.18 V at ss
xm5 VB PBIAS SB VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm6 VC PBIAS SC VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* a sixth of m5 for the diode branch
xms VM PBIAS SM VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* cascode structure
* mb: diode at mb1's density (1 uA/um, gm/id 14), so vm is the twin of vb
* mb, mb1, mb2 each in its own n-well tied to its source: with the well at vdd the body effect
* carried 0.2 of every supply step into vb
xmb VG VG VM VM sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* mr: long triode nfet, gate on vm, holds vg about 50 mV above vss
xmr VG VM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mb1, mb2: cascodes of m5, m6 in place of the resistor; vsd about v_rbl
xmb1 A VG VB VB sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmb2 Y VG VC VC sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* decoupling
* vb to vss: 32 um2 of gate, about 0.27 pF
xcap_b VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vg to vb: holds mb1's v_sg while node y kicks vg through mb2
xcap_g VG VB VG VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_m VSS VM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
