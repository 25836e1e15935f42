read path of the macro, one column: the model's access parameters
* a copy of the macro's read path with one of its sixteen columns: bias, replica, timing, control,
* row decoder and all sixteen data-out latches as in lst_macro; the other fifteen columns appear as
* their gate loads on the lines they share, as in the strobe bench's copy
.subckt lst_slice VDD VSS CLK CE WE A0 IBIAS BE Q0
xbias IBIAS BE BE_N PBIAS BOK VDD VSS lst_ibias
xreplica PBIAS BE BE_N REFP VDD VSS lst_replica
xtiming WLCLK RCLK BE BE_N PBIAS REFP DWLF SE VDD VSS lst_timing
* awake: clock gate and enable held open, address bit 0 driven, no data
xctrl CLK VDD VDD CE WE A0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS DWLF AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RCLK WCLK WLCLK WDE PCH_N VDD VSS lst_ctrl
xrowdec AL0 AL1 AL2 AL3 RCLK WCLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS lst_rowdec
xwdrv WDE DL0 WBL0 WBLB0 VDD VSS lst_wdrv

* global wires across 16 columns, 80 um at 0.15 fF/um, as in lst_macro
cw_se SE VSS 12f
cw_pch_n PCH_N VSS 12f
cw_be BE VSS 12f
cw_be_n BE_N VSS 12f
cw_pbias PBIAS VSS 12f
cw_refp REFP VSS 12f

* fifteen absent columns: read stack gate and 5 um of wire on each wordline read here (4.3 fF
* each), precharge gates (3.3 fF), reference output gate (34 fF), bias and comparator gates on
* PBIAS (about 320 fF each, to VDD)
cabsent_rwl0 RWL0 VSS 65f
cabsent_rwl1 RWL1 VSS 65f
cabsent_pch_n PCH_N VSS 50f
cabsent_refp REFP VDD 510f
cabsent_pbias PBIAS VDD 4.8p

xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBLB0 PCH_N BE BE_N PBIAS REFP OUT0 VDD VSS lst_column
xdout0 OUT0 SE VDD Q0 VDD VSS lst_dout
xdout1 VSS SE VDD Q1 VDD VSS lst_dout
xdout2 VSS SE VDD Q2 VDD VSS lst_dout
xdout3 VSS SE VDD Q3 VDD VSS lst_dout
xdout4 VSS SE VDD Q4 VDD VSS lst_dout
xdout5 VSS SE VDD Q5 VDD VSS lst_dout
xdout6 VSS SE VDD Q6 VDD VSS lst_dout
xdout7 VSS SE VDD Q7 VDD VSS lst_dout
xdout8 VSS SE VDD Q8 VDD VSS lst_dout
xdout9 VSS SE VDD Q9 VDD VSS lst_dout
xdout10 VSS SE VDD Q10 VDD VSS lst_dout
xdout11 VSS SE VDD Q11 VDD VSS lst_dout
xdout12 VSS SE VDD Q12 VDD VSS lst_dout
xdout13 VSS SE VDD Q13 VDD VSS lst_dout
xdout14 VSS SE VDD Q14 VDD VSS lst_dout
xdout15 VSS SE VDD Q15 VDD VSS lst_dout
.ends

* supply through 1 ohm; bias current and input drivers as tb/drivers.sp gives them
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vio vio 0 {vdd}
iref vio bias_gate 40u
xbias_ref bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbias_out ibias bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p

* clock rising at 10 ns + k 20 ns; reads of word 0 (column 0 holds 1) at even cycles and of
* word 1 (holds 0) at odd ones, the address changing 7 ns ahead of the rise
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
va0_n a0_n 0 pulse({vdd} 0 23n 0.1n 0.1n 19.9n 40n)
xdrv_clk clk_n 0 0 vio vio clk sky130_fd_sc_hd__inv_4
xdrv_a0 a0_n 0 0 vio vio a0 sky130_fd_sc_hd__inv_2
vbe be 0 {vdd}
vce ce 0 {vdd}
vwe we 0 0

xslice vdd 0 clk ce we a0 ibias be q0 lst_slice
xload q0 0 0 vio vio qb0 sky130_fd_sc_hd__buf_2
cload q0 0 10f

.ic v(xslice.xcol0.xcell0_q)={vdd} v(xslice.xcol0.xcell0_qb)=0
.ic v(xslice.xcol0.xcell1_q)=0 v(xslice.xcol0.xcell1_qb)={vdd}
.ic v(xslice.xcol0.xcell2_q)=0 v(xslice.xcol0.xcell2_qb)={vdd}
.ic v(xslice.xcol0.xcell3_q)=0 v(xslice.xcol0.xcell3_qb)={vdd}
.ic v(xslice.xcol0.xcell4_q)=0 v(xslice.xcol0.xcell4_qb)={vdd}
.ic v(xslice.xcol0.xcell5_q)=0 v(xslice.xcol0.xcell5_qb)={vdd}
.ic v(xslice.xcol0.xcell6_q)=0 v(xslice.xcol0.xcell6_qb)={vdd}
.ic v(xslice.xcol0.xcell7_q)=0 v(xslice.xcol0.xcell7_qb)={vdd}
.ic v(xslice.xcol0.xcell8_q)=0 v(xslice.xcol0.xcell8_qb)={vdd}
.ic v(xslice.xcol0.xcell9_q)=0 v(xslice.xcol0.xcell9_qb)={vdd}
.ic v(xslice.xcol0.xcell10_q)=0 v(xslice.xcol0.xcell10_qb)={vdd}
.ic v(xslice.xcol0.xcell11_q)=0 v(xslice.xcol0.xcell11_qb)={vdd}
.ic v(xslice.xcol0.xcell12_q)=0 v(xslice.xcol0.xcell12_qb)={vdd}
.ic v(xslice.xcol0.xcell13_q)=0 v(xslice.xcol0.xcell13_qb)={vdd}
.ic v(xslice.xcol0.xcell14_q)=0 v(xslice.xcol0.xcell14_qb)={vdd}
.ic v(xslice.xcol0.xcell15_q)=0 v(xslice.xcol0.xcell15_qb)={vdd}

.save v(vio) v(clk) v(xslice.rwl0) v(xslice.rwl1) v(xslice.xcol0.rbl) v(xslice.out0) v(xslice.xtiming.dout) v(xslice.se) v(q0)

.control
tran 50p 90n
set wr_singlescale
set wr_vecnames
wrdata slice.dat v(vio) v(clk) v(xslice.rwl0) v(xslice.rwl1) v(xslice.xcol0.rbl) v(xslice.out0) v(xslice.xtiming.dout) v(xslice.se) v(q0)
.endc
.end
