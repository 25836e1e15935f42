LEAST macro: clock parked low five cycles after PD rises, then 1 ms of power-down
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/park.sp
.include tb/stim/ic_checker.sp

* PD rises 1 ns after the CLK rise of cycle 12; the clock stops low after cycle 17
vsupply vdd_source 0 {vdd}
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd} 251n {vdd} 251.1n 0)

.save v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.be) v(xmacro.cken) v(xmacro.rclk) v(xmacro.wclk)
+ v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.rwl2) v(xmacro.rwl3) v(xmacro.rwl4) v(xmacro.rwl5)
+ v(xmacro.rwl6) v(xmacro.rwl7) v(xmacro.rwl8) v(xmacro.rwl9) v(xmacro.rwl10) v(xmacro.rwl11)
+ v(xmacro.rwl12) v(xmacro.rwl13) v(xmacro.rwl14) v(xmacro.rwl15) v(xmacro.wwl0) v(xmacro.wwl1)
+ v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5) v(xmacro.wwl6) v(xmacro.wwl7)
+ v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11) v(xmacro.wwl12) v(xmacro.wwl13)
+ v(xmacro.wwl14) v(xmacro.wwl15) i(vsupply)

* gear, not trapezoidal: at 5 us steps the supply's 1 ohm and the macro's capacitance are a mode
* far faster than the step, which trapezoidal integration leaves ringing from point to point
* (+5.2 and -5.5 uA by turns at ff, 85 C); gear damps it, so i(vsupply) is the leakage itself
.options method=gear
.control
tran 0.5n 1m 0 5u uic
set wr_singlescale
set wr_vecnames
wrdata park.dat v(vio) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.be) v(xmacro.cken) v(xmacro.rwl0) v(xmacro.wwl0) v(xmacro.rwl1) v(xmacro.wwl1) v(xmacro.rwl2) v(xmacro.wwl2) v(xmacro.rwl3) v(xmacro.wwl3) v(xmacro.rwl4) v(xmacro.wwl4) v(xmacro.rwl5) v(xmacro.wwl5) v(xmacro.rwl6) v(xmacro.wwl6) v(xmacro.rwl7) v(xmacro.wwl7) v(xmacro.rwl8) v(xmacro.wwl8) v(xmacro.rwl9) v(xmacro.wwl9) v(xmacro.rwl10) v(xmacro.wwl10) v(xmacro.rwl11) v(xmacro.wwl11) v(xmacro.rwl12) v(xmacro.wwl12) v(xmacro.rwl13) v(xmacro.wwl13) v(xmacro.rwl14) v(xmacro.wwl14) v(xmacro.rwl15) v(xmacro.wwl15) i(vsupply)
.endc
.end
