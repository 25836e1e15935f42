LEAST macro: active power, alternating write and read at 50 MHz
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/power.sp
.include tb/stim/ic_checker.sp

vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(vio) v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xmacro.se) i(vsupply) i(vlogic) v(vdd_source) v(vddl_source)

* steps of up to 2 ns: no time is measured here, and the power reads 2.0614 mW against 2.0611 mW
* at 0.5 ns steps
.control
tran 0.5n 1210n 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata power.dat v(vio) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd_source) i(vsupply) v(vddl_source) i(vlogic)
.endc
.end
