sense strobe under mismatch: four columns reading 1 and the dummy column that fires SE
.include cells/lst_column.sp
* operating-point guess (make nodesets)
.include tb/stim/strobe_nodeset.sp

* a copy of the macro's read path with four of its sixteen columns: bias, replica, timing, control,
* row decoder and all sixteen data-out latches as in lst_macro; the other twelve columns appear as
* their loads on the lines they share
.subckt lst_strobe_copy VDD VSS CLK CE WE IBIAS BE
xbias IBIAS BE BE_N PBIAS BOK VDD VSS lst_ibias
xreplica PBIAS BE BE_N REFP VDD VSS lst_replica
xtiming WLCLK RCLK BE BE_N PBIAS REFP DWLF SE VDD VSS lst_timing
* awake: clock gate and enable held open, address 0, no data
xctrl CLK VDD VDD CE WE VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS DWLF AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RCLK WCLK WLCLK WDE PCH_N VDD VSS lst_ctrl
xrowdec AL0 AL1 AL2 AL3 RCLK WCLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS lst_rowdec
* global wires across 16 columns at the drawn 14 um pitch, 224 um at 0.15 fF/um, as in lst_macro
cw_se SE VSS 34f
cw_pch_n PCH_N VSS 34f
cw_be BE VSS 34f
cw_be_n BE_N VSS 34f
cw_pbias PBIAS VSS 34f
cw_refp REFP VSS 34f
* twelve absent columns: each one's load on a line, from tb/blocks/line_loads.sp (extracted
* column, awake, 1 MHz): selected read wordline 6.2 fF, precharge gates 3.3 fF, reference
* output 21 fF and bias gates on PBIAS 0.47 to 0.50 pF over the five corners
cabsent_rwl0 RWL0 VSS 74f
cabsent_pch_n PCH_N VSS 40f
cabsent_refp REFP VDD 258f
cabsent_pbias PBIAS VDD 5.9p

xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBLB0 PCH_N BE BE_N PBIAS REFP OUT0 VDD VSS lst_column
xcol1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL1 WBLB1 PCH_N BE BE_N PBIAS REFP OUT1 VDD VSS lst_column
xcol2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL2 WBLB2 PCH_N BE BE_N PBIAS REFP OUT2 VDD VSS lst_column
xcol3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL3 WBLB3 PCH_N BE BE_N PBIAS REFP OUT3 VDD VSS lst_column
xdout0 OUT0 SE VDD Q0 VDD VSS lst_dout
xdout1 OUT1 SE VDD Q1 VDD VSS lst_dout
xdout2 OUT2 SE VDD Q2 VDD VSS lst_dout
xdout3 OUT3 SE VDD Q3 VDD VSS lst_dout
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

* supply through 1 ohm; bias current as tb/drivers.sp gives it
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vio vio 0 {vdd}
iref vio bias_gate 40u
xbias_ref bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbias_out ibias bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p

* bias enabled from the start, so the operating point is the awake state; reads of word 0 at the
* clock rises at 2 and 22 ns (the operating point holds the clock low, so the run need not wait for
* the first rise: at ss_1v62_m40 two samples read the same slack to 1e-8 ns as with the first rise
* at 10 ns, in 360 time points against 440)
vbe be 0 {vdd}
vce ce 0 {vdd}
vwe we 0 0
vclk_n clk_n 0 pulse({vdd} 0 2n 0.1n 0.1n 9.9n 20n)
xdrv_clk clk_n 0 0 vio vio clk sky130_fd_sc_hd__inv_4

xmacro vdd 0 clk ce we ibias be lst_strobe_copy

* word 0 holds 1 in every column, the other 15 words 0, so only the selected stack draws current

.ic v(xmacro.xcol0.xcell0_q)={vdd} v(xmacro.xcol0.xcell0_qb)=0
.ic v(xmacro.xcol0.xcell1_q)=0 v(xmacro.xcol0.xcell1_qb)={vdd}
.ic v(xmacro.xcol0.xcell2_q)=0 v(xmacro.xcol0.xcell2_qb)={vdd}
.ic v(xmacro.xcol0.xcell3_q)=0 v(xmacro.xcol0.xcell3_qb)={vdd}
.ic v(xmacro.xcol0.xcell4_q)=0 v(xmacro.xcol0.xcell4_qb)={vdd}
.ic v(xmacro.xcol0.xcell5_q)=0 v(xmacro.xcol0.xcell5_qb)={vdd}
.ic v(xmacro.xcol0.xcell6_q)=0 v(xmacro.xcol0.xcell6_qb)={vdd}
.ic v(xmacro.xcol0.xcell7_q)=0 v(xmacro.xcol0.xcell7_qb)={vdd}
.ic v(xmacro.xcol0.xcell8_q)=0 v(xmacro.xcol0.xcell8_qb)={vdd}
.ic v(xmacro.xcol0.xcell9_q)=0 v(xmacro.xcol0.xcell9_qb)={vdd}
.ic v(xmacro.xcol0.xcell10_q)=0 v(xmacro.xcol0.xcell10_qb)={vdd}
.ic v(xmacro.xcol0.xcell11_q)=0 v(xmacro.xcol0.xcell11_qb)={vdd}
.ic v(xmacro.xcol0.xcell12_q)=0 v(xmacro.xcol0.xcell12_qb)={vdd}
.ic v(xmacro.xcol0.xcell13_q)=0 v(xmacro.xcol0.xcell13_qb)={vdd}
.ic v(xmacro.xcol0.xcell14_q)=0 v(xmacro.xcol0.xcell14_qb)={vdd}
.ic v(xmacro.xcol0.xcell15_q)=0 v(xmacro.xcol0.xcell15_qb)={vdd}
.ic v(xmacro.xcol1.xcell0_q)={vdd} v(xmacro.xcol1.xcell0_qb)=0
.ic v(xmacro.xcol1.xcell1_q)=0 v(xmacro.xcol1.xcell1_qb)={vdd}
.ic v(xmacro.xcol1.xcell2_q)=0 v(xmacro.xcol1.xcell2_qb)={vdd}
.ic v(xmacro.xcol1.xcell3_q)=0 v(xmacro.xcol1.xcell3_qb)={vdd}
.ic v(xmacro.xcol1.xcell4_q)=0 v(xmacro.xcol1.xcell4_qb)={vdd}
.ic v(xmacro.xcol1.xcell5_q)=0 v(xmacro.xcol1.xcell5_qb)={vdd}
.ic v(xmacro.xcol1.xcell6_q)=0 v(xmacro.xcol1.xcell6_qb)={vdd}
.ic v(xmacro.xcol1.xcell7_q)=0 v(xmacro.xcol1.xcell7_qb)={vdd}
.ic v(xmacro.xcol1.xcell8_q)=0 v(xmacro.xcol1.xcell8_qb)={vdd}
.ic v(xmacro.xcol1.xcell9_q)=0 v(xmacro.xcol1.xcell9_qb)={vdd}
.ic v(xmacro.xcol1.xcell10_q)=0 v(xmacro.xcol1.xcell10_qb)={vdd}
.ic v(xmacro.xcol1.xcell11_q)=0 v(xmacro.xcol1.xcell11_qb)={vdd}
.ic v(xmacro.xcol1.xcell12_q)=0 v(xmacro.xcol1.xcell12_qb)={vdd}
.ic v(xmacro.xcol1.xcell13_q)=0 v(xmacro.xcol1.xcell13_qb)={vdd}
.ic v(xmacro.xcol1.xcell14_q)=0 v(xmacro.xcol1.xcell14_qb)={vdd}
.ic v(xmacro.xcol1.xcell15_q)=0 v(xmacro.xcol1.xcell15_qb)={vdd}
.ic v(xmacro.xcol2.xcell0_q)={vdd} v(xmacro.xcol2.xcell0_qb)=0
.ic v(xmacro.xcol2.xcell1_q)=0 v(xmacro.xcol2.xcell1_qb)={vdd}
.ic v(xmacro.xcol2.xcell2_q)=0 v(xmacro.xcol2.xcell2_qb)={vdd}
.ic v(xmacro.xcol2.xcell3_q)=0 v(xmacro.xcol2.xcell3_qb)={vdd}
.ic v(xmacro.xcol2.xcell4_q)=0 v(xmacro.xcol2.xcell4_qb)={vdd}
.ic v(xmacro.xcol2.xcell5_q)=0 v(xmacro.xcol2.xcell5_qb)={vdd}
.ic v(xmacro.xcol2.xcell6_q)=0 v(xmacro.xcol2.xcell6_qb)={vdd}
.ic v(xmacro.xcol2.xcell7_q)=0 v(xmacro.xcol2.xcell7_qb)={vdd}
.ic v(xmacro.xcol2.xcell8_q)=0 v(xmacro.xcol2.xcell8_qb)={vdd}
.ic v(xmacro.xcol2.xcell9_q)=0 v(xmacro.xcol2.xcell9_qb)={vdd}
.ic v(xmacro.xcol2.xcell10_q)=0 v(xmacro.xcol2.xcell10_qb)={vdd}
.ic v(xmacro.xcol2.xcell11_q)=0 v(xmacro.xcol2.xcell11_qb)={vdd}
.ic v(xmacro.xcol2.xcell12_q)=0 v(xmacro.xcol2.xcell12_qb)={vdd}
.ic v(xmacro.xcol2.xcell13_q)=0 v(xmacro.xcol2.xcell13_qb)={vdd}
.ic v(xmacro.xcol2.xcell14_q)=0 v(xmacro.xcol2.xcell14_qb)={vdd}
.ic v(xmacro.xcol2.xcell15_q)=0 v(xmacro.xcol2.xcell15_qb)={vdd}
.ic v(xmacro.xcol3.xcell0_q)={vdd} v(xmacro.xcol3.xcell0_qb)=0
.ic v(xmacro.xcol3.xcell1_q)=0 v(xmacro.xcol3.xcell1_qb)={vdd}
.ic v(xmacro.xcol3.xcell2_q)=0 v(xmacro.xcol3.xcell2_qb)={vdd}
.ic v(xmacro.xcol3.xcell3_q)=0 v(xmacro.xcol3.xcell3_qb)={vdd}
.ic v(xmacro.xcol3.xcell4_q)=0 v(xmacro.xcol3.xcell4_qb)={vdd}
.ic v(xmacro.xcol3.xcell5_q)=0 v(xmacro.xcol3.xcell5_qb)={vdd}
.ic v(xmacro.xcol3.xcell6_q)=0 v(xmacro.xcol3.xcell6_qb)={vdd}
.ic v(xmacro.xcol3.xcell7_q)=0 v(xmacro.xcol3.xcell7_qb)={vdd}
.ic v(xmacro.xcol3.xcell8_q)=0 v(xmacro.xcol3.xcell8_qb)={vdd}
.ic v(xmacro.xcol3.xcell9_q)=0 v(xmacro.xcol3.xcell9_qb)={vdd}
.ic v(xmacro.xcol3.xcell10_q)=0 v(xmacro.xcol3.xcell10_qb)={vdd}
.ic v(xmacro.xcol3.xcell11_q)=0 v(xmacro.xcol3.xcell11_qb)={vdd}
.ic v(xmacro.xcol3.xcell12_q)=0 v(xmacro.xcol3.xcell12_qb)={vdd}
.ic v(xmacro.xcol3.xcell13_q)=0 v(xmacro.xcol3.xcell13_qb)={vdd}
.ic v(xmacro.xcol3.xcell14_q)=0 v(xmacro.xcol3.xcell14_qb)={vdd}
.ic v(xmacro.xcol3.xcell15_q)=0 v(xmacro.xcol3.xcell15_qb)={vdd}

.save v(vio) v(xmacro.se) v(xmacro.out0) v(xmacro.out1) v(xmacro.out2) v(xmacro.out3) v(xmacro.rwl0) v(xmacro.xtiming.dout)

* steps of at most 0.1 ns: at ss_1v62_m40 the slack read 34 ps less than at 50 ps steps, in
* 73 % of the analysis time
.control
tran 50p 32n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata strobe.dat v(vio) v(xmacro.se) v(xmacro.out0) v(xmacro.out1) v(xmacro.out2) v(xmacro.out3)
.endc
.end
