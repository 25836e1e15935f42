LEAST macro: checkerboard and its inverse written to 16 words and read back
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/macro.sp
.include tb/stim/ic_zero.sp

* clock 50 MHz, rising at 10 ns + k 20 ns; reset released at 25 ns; PD held high from power-on
* to 51 ns, then low
vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(vio) v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xmacro.se) v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.wwl0) v(xmacro.wwl1)
+ v(xmacro.out0) v(xmacro.out1) v(xmacro.out2) v(xmacro.out3) v(xmacro.out4) v(xmacro.out5)
+ v(xmacro.out6) v(xmacro.out7) v(xmacro.out8) v(xmacro.out9) v(xmacro.out10) v(xmacro.out11)
+ v(xmacro.out12) v(xmacro.out13) v(xmacro.out14) v(xmacro.out15) v(xmacro.pch_n) v(xmacro.dwlf)
+ v(xmacro.xcol0.rbl) v(xmacro.wbl0) v(xmacro.wblb0) i(vsupply)

* steps of up to 2 ns, and under about 0.15 ns from each read's wordline to Q, where the
* stimulus's tick source puts a corner every 0.4 ns
.control
tran 0.5n 1850n 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(vio) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.se) v(xmacro.out0) v(xmacro.out1) v(xmacro.out2) v(xmacro.out3) v(xmacro.out4) v(xmacro.out5) v(xmacro.out6) v(xmacro.out7) v(xmacro.out8) v(xmacro.out9) v(xmacro.out10) v(xmacro.out11) v(xmacro.out12) v(xmacro.out13) v(xmacro.out14) v(xmacro.out15)
.endc
.end
