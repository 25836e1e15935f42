LEAST macro: power-down entered during a write, 1 us with clock and inputs running, read back
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/pd.sp
.include tb/stim/ic_checker.sp

* PD high from power-on to 51 ns, then high again from 3 ns into the write of cycle 12 to 1253 ns;
* the drain cycle, power-down and the wake count carry accesses to be refused (tb/stim/pd.sp)
vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd} 253n {vdd} 253.1n 0 1253n 0 1253.1n {vdd})

.save v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.cken) v(xmacro.se) v(xmacro.be) v(xmacro.rclk) v(xmacro.wclk) i(vsupply) i(vpin_meter)

* steps of up to 2 ns: no time is measured here, and at ff_1v98_85 the power-down current reads
* 0.4745 uA against 0.4748 uA at 0.5 ns steps
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1775n 0 2n uic
wrdata pd.dat v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.cken) v(xmacro.se) v(xmacro.be) v(xmacro.rclk) v(xmacro.wclk) i(vsupply) i(vpin_meter)
.endc
.end
