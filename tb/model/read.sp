LEAST macro: a short read run for the model's comparison, wake-up then six reads
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/wake.sp
.include tb/stim/wake_ticks.sp
.include tb/stim/ic_wake.sp

* the wake bench's stimulus cut after six reads: PD released 1 ns after the CLK rise at 50 ns,
* refused accesses until RDY, then reads of words 10 to 15 in turn, whose bits 1 to 15 toggle
* from each read to the next. Steps under about 0.15 ns over each read, from the tick source of
* tb/stim/wake_ticks.sp, and up to 2 ns between reads (steps of 0.2 ns throughout read the access
* 0.13 ns long at tt)
vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(vio) v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 340n 0 2n uic
wrdata read.dat v(vio) v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
