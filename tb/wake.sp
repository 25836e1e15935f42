LEAST macro: wake-up from power-down, accesses refused until RDY, then a read every cycle
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/wake.sp
.include tb/stim/ic_wake.sp

* PD held from power-on and released 1 ns after the CLK rise at 50 ns, the latest phase; until
* RDY rises, writes of the complement of the stored word and reads, all to be refused
* (tb/stim/wake.sp)
vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

* VB's final value is taken over the last quarter of the 600 ns after release, so the run holds
* ten time constants of a 60 ns bias tail; the measurement gives no settling figure for a tail
* too slow for it

.save v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.cken) v(xmacro.se) v(xmacro.be) v(xmacro.bok) v(xmacro.pbias) v(xmacro.refp)
+ v(xmacro.xcol0.vb) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 650n 0 0.5n uic
wrdata wake.dat v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.cken) v(xmacro.se) v(xmacro.be) v(xmacro.bok) v(xmacro.pbias) v(xmacro.refp) v(xmacro.xcol0.vb)
.endc
.end
