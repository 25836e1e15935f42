control, timing and 16 data outs: power-down leakage, clock stopped low
vsupply vdd 0 {vdd}
vio vio 0 {vdd}

* power-down levels from kit drivers: CKEN, BE low; PBIAS and REFP at vdd
vclk_n clk_n 0 {vdd}
vcken_n cken_n 0 {vdd}
vbe_n be_n 0 {vdd}
vbe_n_n be_n_n 0 0
vlow_n low_n 0 {vdd}
xdrv_clk clk_n 0 0 vio vio clk sky130_fd_sc_hd__inv_4
xdrv_cken cken_n 0 0 vio vio cken sky130_fd_sc_hd__inv_2
xdrv_be be_n 0 0 vio vio be sky130_fd_sc_hd__inv_2
xdrv_ben be_n_n 0 0 vio vio be_b sky130_fd_sc_hd__inv_2
xdrv_low low_n 0 0 vio vio low sky130_fd_sc_hd__inv_2
xdrv_pbias be_n_n 0 0 vio vio pbias sky130_fd_sc_hd__inv_2
xdrv_refp be_n_n 0 0 vio vio refp sky130_fd_sc_hd__inv_2

xctrl clk cken low low low low low low low low low low low low low low low low low low low low low low low
+ dwlf al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rclk wclk wlclk wde pch_n vdd 0 lst_ctrl
xtiming wlclk rclk be be_b pbias refp dwlf se vdd 0 lst_timing
* comparator outputs clamped low in power-down
xdrv_out low_n 0 0 vio vio out sky130_fd_sc_hd__inv_2
xdout0 out se cken q0 vdd 0 lst_dout
xdout1 out se cken q1 vdd 0 lst_dout
xdout2 out se cken q2 vdd 0 lst_dout
xdout3 out se cken q3 vdd 0 lst_dout
xdout4 out se cken q4 vdd 0 lst_dout
xdout5 out se cken q5 vdd 0 lst_dout
xdout6 out se cken q6 vdd 0 lst_dout
xdout7 out se cken q7 vdd 0 lst_dout
xdout8 out se cken q8 vdd 0 lst_dout
xdout9 out se cken q9 vdd 0 lst_dout
xdout10 out se cken q10 vdd 0 lst_dout
xdout11 out se cken q11 vdd 0 lst_dout
xdout12 out se cken q12 vdd 0 lst_dout
xdout13 out se cken q13 vdd 0 lst_dout
xdout14 out se cken q14 vdd 0 lst_dout
xdout15 out se cken q15 vdd 0 lst_dout

* output loads: a kit buffer input and 10 fF
xload0 q0 0 0 vio vio qb0 sky130_fd_sc_hd__buf_2
xload1 q1 0 0 vio vio qb1 sky130_fd_sc_hd__buf_2
xload2 q2 0 0 vio vio qb2 sky130_fd_sc_hd__buf_2
xload3 q3 0 0 vio vio qb3 sky130_fd_sc_hd__buf_2
xload4 q4 0 0 vio vio qb4 sky130_fd_sc_hd__buf_2
xload5 q5 0 0 vio vio qb5 sky130_fd_sc_hd__buf_2
xload6 q6 0 0 vio vio qb6 sky130_fd_sc_hd__buf_2
xload7 q7 0 0 vio vio qb7 sky130_fd_sc_hd__buf_2
xload8 q8 0 0 vio vio qb8 sky130_fd_sc_hd__buf_2
xload9 q9 0 0 vio vio qb9 sky130_fd_sc_hd__buf_2
xload10 q10 0 0 vio vio qb10 sky130_fd_sc_hd__buf_2
xload11 q11 0 0 vio vio qb11 sky130_fd_sc_hd__buf_2
xload12 q12 0 0 vio vio qb12 sky130_fd_sc_hd__buf_2
xload13 q13 0 0 vio vio qb13 sky130_fd_sc_hd__buf_2
xload14 q14 0 0 vio vio qb14 sky130_fd_sc_hd__buf_2
xload15 q15 0 0 vio vio qb15 sky130_fd_sc_hd__buf_2

.ic v(xctrl.ckl)=0 v(xctrl.cklb)={vdd} v(xdout0.x)=0 v(xdout1.x)=0 v(xdout2.x)=0 v(xdout3.x)=0 v(xdout4.x)=0 v(xdout5.x)=0 v(xdout6.x)=0 v(xdout7.x)=0 v(xdout8.x)=0 v(xdout9.x)=0 v(xdout10.x)=0 v(xdout11.x)=0 v(xdout12.x)=0 v(xdout13.x)=0 v(xdout14.x)=0 v(xdout15.x)=0

.control
tran 1n 2u
meas tran ipd avg i(vsupply) from=1u to=2u
let i_pd_ua = -ipd * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
