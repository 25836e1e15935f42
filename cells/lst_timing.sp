.subckt lst_timing WLCLK RCLK BE BE_N PBIAS REFP DWLF SE VDD VSS

* dummy wordline driver, the row decoder's final gate and driver
xdrv_nc dwl_n WLCLK dwl_s1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_nh dwl_s1 VDD dwl_s2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_nl dwl_s2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_pc dwl_n WLCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.17 as=0.17 pd=1.78 ps=1.78
xdrv_ph dwl_n VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.17 as=0.17 pd=1.78 ps=1.78
xdrv_pl dwl_n VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.17 as=0.17 pd=1.78 ps=1.78
xdrv_p dwl dwl_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrv_n dwl dwl_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy row: 15 load cells, write wordline tied high so the bitline pair holds each core at 0;
* the 16th cell on the dummy wordline is the dummy column's cell 15, below
xrow0 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow1 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow2 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow3 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow4 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow5 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow6 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow7 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow8 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow9 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow10 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow11 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow12 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow13 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
xrow14 dwl VDD VSS VDD VSS VDD VSS lst_bitcell
* wire: 15 segments as a data row's, each the drawn column's extracted read wordline (2.72 fF);
* the 16th is the dummy column's own
cwire_dwl dwl VSS 40.8f

* dummy column: the data column itself, drawn and extracted with the data columns, so that
* its bitline, comparator nodes A and Y and its wiring are theirs and the strobe tracks them.
* Every cell holds 1 through its held-open write port (WWL at VDD, WBL high, WBLB low), cell 15
* is read by the dummy wordline; precharge off (PCH_N high), RBL parked in power-down by the
* column's own precharge block. The other 15 cells' read-stack leakage makes the dummy a little
* faster than a data column whose other cells hold 0: the strobe margin and the mismatch run
* (tb/strobe.sp) cover it.
xdummy VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS dwl
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VSS VDD BE BE_N PBIAS REFP dout VDD VSS lst_column

* strobe margin: four stages after the dummy's decision. Long-channel inverters slow down at
* ss_1v62_m40 while the comparator, fed by I_B, does not, and the mismatch runs (tb/strobe.sp,
* extracted column) need the most margin at ff_1v98_85 (slack sigma 0.27 ns against 0.17 ns at
* ss). So the second stage's rising edge, on SE's path, is starved by a PBIAS source: its delay
* goes as C V_DD / I_B, longer at ff's higher supply, like the margin it must give.
xdelay0 dout d0 VDD VSS lst_timing_slow
xdelay1 d0 d1 PBIAS VDD VSS lst_timing_starved
xdelay2 d1 d2 VDD VSS lst_timing_slow
xdelay3 d2 d3 VDD VSS lst_timing_slow

* strobe, reads only, falls with RCLK
xse_nr se_n RCLK se_s VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xse_nd se_s d3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xse_pr se_n RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xse_pd se_n d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 16 data-out strobe inputs and 224 um of line, about 77 fF
xse_p SE se_n VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.2 ad=1.83 as=1.83 pd=13.18 ps=13.18
xse_n SE se_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* far end of the dummy wordline
xfar_p dwl_b dwl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfar_n dwl_b dwl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdwlf_p DWLF dwl_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdwlf_n DWLF dwl_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt lst_timing_slow A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt lst_timing_starved A Y PBIAS VDD VSS
* the source's gate is PBIAS filtered to VDD: the columns' decisions kick the shared PBIAS line
* in the very window this stage acts, and an unfiltered kick would shorten the strobe margin
* nfet gate at VDD, about 60 kohm, into about 0.13 pF of pfet gate to VDD: 8 ns, against a
* decision of about 1 ns; PBF follows PBIAS up to VDD - V_TH in power-down, when Y rests low
xfilter PBIAS VDD PBF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap_f VDD PBF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* source: PBIAS sets about 1 uA/um at l=1 (as M5 and M6); w=3 gives SE 1.30 ns after a nominal
* column's decision at ff_1v98_85 (12 uA gave 0.49 ns, 4 uA 0.98 ns; tb/strobe.sp, --samples 0,
* before the filter)
xsrc S PBF VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp Y A S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
