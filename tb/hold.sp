LEAST control block: inputs changed after the clock rise, from 0.05 ns to the stated hold
.include cells/lst_ctrl.sp
.include tb/stim/hold.sp

* supplies: the block through 1 ohm, drivers and loads apart
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vio vio 0 {vdd}

* clock 50 MHz rising at 10 ns + k 20 ns; clock gate and enable held open
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vcken_n cken_n 0 0
ven_n en_n 0 0
* dummy wordline fall flag: high 1.5 ns after each rise until 2 ns after the fall
vdwlf_n dwlf_n 0 pulse({vdd} 0 11.5n 0.1n 0.1n 10.4n 20n)

xdrv_clk clk_n 0 0 vio vio clk sky130_fd_sc_hd__inv_4
xdrv_cken cken_n 0 0 vio vio cken sky130_fd_sc_hd__inv_2
xdrv_en en_n 0 0 vio vio en sky130_fd_sc_hd__inv_2
xdrv_dwlf dwlf_n 0 0 vio vio dwlf sky130_fd_sc_hd__inv_2
xdrv_ce ce_n 0 0 vio vio ce sky130_fd_sc_hd__inv_2
xdrv_we we_n 0 0 vio vio we sky130_fd_sc_hd__inv_2
xdrv_a0 a0_n 0 0 vio vio a0 sky130_fd_sc_hd__inv_2
xdrv_a1 a1_n 0 0 vio vio a1 sky130_fd_sc_hd__inv_2
xdrv_a2 a2_n 0 0 vio vio a2 sky130_fd_sc_hd__inv_2
xdrv_a3 a3_n 0 0 vio vio a3 sky130_fd_sc_hd__inv_2
xdrv_d0 d0_n 0 0 vio vio d0 sky130_fd_sc_hd__inv_2
xdrv_d1 d1_n 0 0 vio vio d1 sky130_fd_sc_hd__inv_2
xdrv_d2 d2_n 0 0 vio vio d2 sky130_fd_sc_hd__inv_2
xdrv_d3 d3_n 0 0 vio vio d3 sky130_fd_sc_hd__inv_2
xdrv_d4 d4_n 0 0 vio vio d4 sky130_fd_sc_hd__inv_2
xdrv_d5 d5_n 0 0 vio vio d5 sky130_fd_sc_hd__inv_2
xdrv_d6 d6_n 0 0 vio vio d6 sky130_fd_sc_hd__inv_2
xdrv_d7 d7_n 0 0 vio vio d7 sky130_fd_sc_hd__inv_2
xdrv_d8 d8_n 0 0 vio vio d8 sky130_fd_sc_hd__inv_2
xdrv_d9 d9_n 0 0 vio vio d9 sky130_fd_sc_hd__inv_2
xdrv_d10 d10_n 0 0 vio vio d10 sky130_fd_sc_hd__inv_2
xdrv_d11 d11_n 0 0 vio vio d11 sky130_fd_sc_hd__inv_2
xdrv_d12 d12_n 0 0 vio vio d12 sky130_fd_sc_hd__inv_2
xdrv_d13 d13_n 0 0 vio vio d13 sky130_fd_sc_hd__inv_2
xdrv_d14 d14_n 0 0 vio vio d14 sky130_fd_sc_hd__inv_2
xdrv_d15 d15_n 0 0 vio vio d15 sky130_fd_sc_hd__inv_2

xctrl clk cken en ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dwlf al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rclk wclk wlclk wde pch_n vdd 0 lst_ctrl

* loads of the blocks not present
* estimated: 16 row-decoder clock gates (2.6 fF) and 48 um of line each
crclk rclk 0 49f
cwclk wclk 0 49f
cwlclk wlclk 0 20f
* estimated: 16 write-driver enables (1.5 fF) and 224 um of line (34 fF)
cwde wde 0 58f
* 16 drawn columns' precharge gates and wiring (3.3 fF each, tb/blocks/line_loads.sp) and
* 224 um of line (34 fF)
cpch pch_n 0 87f
* estimated: predecoder inputs on each address, a write driver's data input on each data bit
cal0 al0 0 4f
cal1 al1 0 4f
cal2 al2 0 4f
cal3 al3 0 4f
cdl0 dl0 0 3f
cdl1 dl1 0 3f
cdl2 dl2 0 3f
cdl3 dl3 0 3f
cdl4 dl4 0 3f
cdl5 dl5 0 3f
cdl6 dl6 0 3f
cdl7 dl7 0 3f
cdl8 dl8 0 3f
cdl9 dl9 0 3f
cdl10 dl10 0 3f
cdl11 dl11 0 3f
cdl12 dl12 0 3f
cdl13 dl13 0 3f
cdl14 dl14 0 3f
cdl15 dl15 0 3f

.ic v(xctrl.ckl)=0 v(xctrl.cklb)={vdd}

.control
tran 10p 70n
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(vio) v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(xctrl.cel) v(xctrl.wel) v(al0) v(al1) v(al2) v(al3) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9) v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15)
.endc
.end
